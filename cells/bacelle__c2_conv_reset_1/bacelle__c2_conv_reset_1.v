// bacelle__c2_conv_reset_1 behaviour

`timescale 1ns / 1ps
`default_nettype none

module bacelle__c2_conv_reset_1 (
    input  wire A,
    input  wire B,
    input  wire RESET_B,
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

    // Clear while RESET_B is low, else follow the inputs when they agree and hold
    // otherwise. An unknown RESET_B leaves Q unknown unless Q is low and stays low.
    always @(A or B or RESET_B) begin
        if (RESET_B === 1'b0) begin
            state = 1'b0;
        end else if (RESET_B === 1'b1) begin
            if (A === B && A !== 1'bx && A !== 1'bz) begin
                state = A;
            end
        end else if (state !== 1'b0 || (A === 1'b1 && B === 1'b1)) begin
            state = 1'bx;
        end
    end

    assign Q = state;

endmodule

`default_nettype wire
