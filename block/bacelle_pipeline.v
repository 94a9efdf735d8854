// Four-stage linear Muller pipeline, one C2 cell per stage

module bacelle_pipeline (req_in, ack_out, req_out, ack_in, reset);
    input  req_in;
    output ack_out;
    output req_out;
    input  ack_in;
    input  reset;

    wire stage_2;
    wire stage_3;
    wire ack_1;
    wire ack_2;
    wire ack_3;
    wire ack_4;

    bacelle__c2_weak_1 stage_1_c (.A(req_in), .B(ack_1), .Q(ack_out));
    sky130_fd_sc_hd__nor2_1 stage_1_ack (.A(stage_2), .B(reset), .Y(ack_1));

    bacelle__c2_conv_1 stage_2_c (.A(ack_out), .B(ack_2), .Q(stage_2));
    sky130_fd_sc_hd__nor2_1 stage_2_ack (.A(stage_3), .B(reset), .Y(ack_2));

    bacelle__c2_sym_1 stage_3_c (.A(stage_2), .B(ack_3), .Q(stage_3));
    sky130_fd_sc_hd__nor2_1 stage_3_ack (.A(req_out), .B(reset), .Y(ack_3));

    // Drive 2 on the stage that drives the output pin
    bacelle__c2_conv_2 stage_4_c (.A(stage_3), .B(ack_4), .Q(req_out));
    sky130_fd_sc_hd__nor2_1 stage_4_ack (.A(ack_in), .B(reset), .Y(ack_4));
endmodule
