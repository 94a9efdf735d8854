// Path delay testbench for bacelle__c2_conv_1

`timescale 1ns / 1ps

module tb;
    reg a = 0;
    reg b = 0;
    wire q;

    bacelle__c2_conv_1 dut (.A(a), .B(b), .Q(q));

    // Set Q high, fall through A last at 4 ns, rise through B last at 8 ns
    initial begin
        #1 a = 1; b = 1;
        #2 b = 0;
        #1 a = 0;
        #3 a = 1;
        #1 b = 1;
        #3 $finish;
    end

    always @(q) $display("q %b at %0.3f", q, $realtime);
endmodule
