// bacelle__c2_conv_2 behaviour

`timescale 1ns / 1ps
`default_nettype none

module bacelle__c2_conv_2 (
    input  wire A,
    input  wire B,
    output wire Q
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

    reg state;

    // Q follows the inputs when they agree and holds otherwise
    always @(A or B) begin
        if (A === B && A !== 1'bx && A !== 1'bz) begin
            state = A;
        end
    end

    assign Q = state;

endmodule

`default_nettype wire
