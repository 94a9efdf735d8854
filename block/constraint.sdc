# bacelle_pipeline handshake loops
# The pipeline has no clock. Each loop is cut at the acknowledge gate that closes it,
# so that timing runs forward from req_in and ack_in.

# stage_1_c -> stage_2_c -> stage_1_ack -> stage_1_c
set_disable_timing -from A -to Y [get_cells stage_1_ack]

# stage_2_c -> stage_3_c -> stage_2_ack -> stage_2_c
set_disable_timing -from A -to Y [get_cells stage_2_ack]

# stage_3_c -> stage_4_c -> stage_3_ack -> stage_3_c
set_disable_timing -from A -to Y [get_cells stage_3_ack]

# stage_4_c -> stage_5_c -> stage_4_ack -> stage_4_c
set_disable_timing -from A -to Y [get_cells stage_4_ack]
