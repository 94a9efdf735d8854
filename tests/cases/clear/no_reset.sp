* maj3_1 from the flow's RC extraction, fed back with RESET_B left unconnected inside,
* for a column that the reset bench must fail: nothing in it can clear Q
.subckt clear_maj3_fed A B RESET_B Q VPWR VGND VPB VNB
X0 A B Q VGND VNB VPB VPWR Q study_maj3_1_rc
.ends
