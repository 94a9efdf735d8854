// Five-stage linear Muller pipeline, one C2 cell per stage

module bacelle_pipeline (req_in, ack_out, req_out, ack_in, reset);
    input  req_in;
    output ack_out;
    output req_out;
    input  ack_in;
    input  reset;

    wire stage_2;
    wire stage_3;
    wire stage_4;
    wire ack_1;
    wire ack_2;
    wire ack_3;
    wire ack_4;
    wire ack_5;
    wire reset_b;

    bacelle__c2_weak_1 stage_1_c (.A(req_in), .B(ack_1), .Q(ack_out));
    sky130_fd_sc_hd__nor2_1 stage_1_ack (.A(stage_2), .B(reset), .Y(ack_1));

    bacelle__c2_conv_1 stage_2_c (.A(ack_out), .B(ack_2), .Q(stage_2));
    sky130_fd_sc_hd__nor2_1 stage_2_ack (.A(stage_3), .B(reset), .Y(ack_2));

    bacelle__c2_sym_1 stage_3_c (.A(stage_2), .B(ack_3), .Q(stage_3));
    sky130_fd_sc_hd__nor2_1 stage_3_ack (.A(stage_4), .B(reset), .Y(ack_3));

    // Stage 4 clears through its own RESET_B, so its acknowledge is a plain inverter.
    // Reset is released safely because stage 3 has cleared, so A is low at release.
    bacelle__c2_conv_reset_1 stage_4_c (.A(stage_3), .B(ack_4), .RESET_B(reset_b), .Q(stage_4));
    sky130_fd_sc_hd__inv_1 stage_4_ack (.A(req_out), .Y(ack_4));
    sky130_fd_sc_hd__inv_1 stage_4_reset (.A(reset), .Y(reset_b));

    // Drive 2 on the stage that drives the output pin
    bacelle__c2_conv_2 stage_5_c (.A(stage_4), .B(ack_5), .Q(req_out));
    sky130_fd_sc_hd__nor2_1 stage_5_ack (.A(ack_in), .B(reset), .Y(ack_5));
endmodule
