// Pipeline token testbench

`timescale 1ns / 1ps

module pipeline_tb;
    parameter integer tokens = 8;
    parameter real settle = 10.0;
    parameter real left_delay = 2.0;
    parameter real right_delay = 3.0;
    parameter real limit = 50.0;

    reg reset = 1;
    reg req_in = 0;
    reg ack_in = 0;
    wire ack_out;
    wire req_out;
    wire stage_4;

    reg running = 0;
    integer token;
    integer ack_rises = 0;
    integer req_rises = 0;
    integer req_falls = 0;
    integer out;
    real start;
    real longest = 0;

`ifdef USE_POWER_PINS
    bacelle_pipeline dut (.req_in(req_in), .ack_out(ack_out), .req_out(req_out), .ack_in(ack_in),
                          .reset(reset), .VPWR(1'b1), .VGND(1'b0));
`else
    bacelle_pipeline dut (.req_in(req_in), .ack_out(ack_out), .req_out(req_out), .ack_in(ack_in),
                          .reset(reset));
`endif

    // Probe stage 4, which clears through its own RESET_B
    assign stage_4 = dut.stage_4_c.Q;

    // Stop at the first failure
    task automatic fail(input string reason);
        begin
            $display("pipeline: failed at %0.3f ns: %s", $realtime, reason);
            $finish;
        end
    endtask

    // Keep the longest bounded wait
    task automatic note_wait;
        begin
            if ($realtime - start > longest)
                longest = $realtime - start;
        end
    endtask

    // Wait for ack_out to reach a level within the limit
    task automatic await_ack_out(input reg level, input string what);
        begin
            start = $realtime;
            fork
                wait (ack_out === level);
                #(limit);
            join_any
            disable fork;
            if (ack_out !== level)
                fail($sformatf("token %0d: ack_out not %b within %0.3f ns of %s", token, level, limit, what));
            note_wait;
        end
    endtask

    // Answer at the right end after its delay
    always @(req_out)
        if (req_out === 1'b0 || req_out === 1'b1)
            ack_in <= #(right_delay) req_out;

    // Check the left handshake
    always @(ack_out)
        if (running) begin
            if (ack_out === 1'b1) begin
                if (req_in !== 1'b1)
                    fail("ack_out rose while req_in was low");
                ack_rises = ack_rises + 1;
            end else if (ack_out === 1'b0) begin
                if (req_in !== 1'b0)
                    fail("ack_out fell while req_in was high");
            end else begin
                fail($sformatf("ack_out went to %b", ack_out));
            end
        end

    // Check that stage 4 stays low after reset until the first token enters
    always @(stage_4)
        if (running && ack_rises == 0 && stage_4 !== 1'b0)
            fail($sformatf("stage_4 went to %b after reset with no token sent", stage_4));

    // Check the right handshake and the token count
    always @(req_out)
        if (running) begin
            if (req_out === 1'b1) begin
                if (ack_in !== 1'b0)
                    fail("req_out rose while ack_in was still high from the last token");
                if (req_rises != req_falls)
                    fail("req_out rose twice without a fall between");
                req_rises = req_rises + 1;
                if (req_rises > ack_rises)
                    fail($sformatf("token %0d left req_out before it entered at ack_out", req_rises));
                if (req_rises > tokens)
                    fail($sformatf("req_out rose %0d times for %0d tokens", req_rises, tokens));
            end else if (req_out === 1'b0) begin
                if (ack_in !== 1'b1)
                    fail("req_out fell before ack_in rose");
                req_falls = req_falls + 1;
            end else begin
                fail($sformatf("req_out went to %b", req_out));
            end
        end

    initial begin
        // Check that reset clears stage 4 and both ends
        #(settle);
        if (stage_4 !== 1'b0)
            fail($sformatf("reset left stage_4 %b", stage_4));
        if (ack_out !== 1'b0 || req_out !== 1'b0)
            fail($sformatf("reset left ack_out %b and req_out %b", ack_out, req_out));
        $display("pipeline: reset clears ack_out, stage_4 and req_out");

        // Release reset and check that no token leaves on its own
        reset = 0;
        running = 1;
        #(settle);
        if (ack_out !== 1'b0 || req_out !== 1'b0)
            fail($sformatf("after reset ack_out is %b and req_out %b with no token sent", ack_out, req_out));
        $display("pipeline: release of reset leaves ack_out, stage_4 and req_out low");

        // Send the tokens
        for (token = 1; token <= tokens; token = token + 1) begin
            #(left_delay) req_in = 1;
            await_ack_out(1'b1, "req_in rising");
            #(left_delay) req_in = 0;
            await_ack_out(1'b0, "req_in falling");
        end

        // Wait for the tokens still in the stages, each within the limit
        while (req_falls < tokens || ack_in !== 1'b0) begin
            out = req_falls;
            start = $realtime;
            fork
                wait (req_falls != out || (req_falls == tokens && ack_in === 1'b0));
                #(limit);
            join_any
            disable fork;
            if (req_falls == out && !(req_falls == tokens && ack_in === 1'b0))
                fail($sformatf("%0d of %0d tokens out, then none within %0.3f ns", req_falls, tokens, limit));
            note_wait;
        end

        if (req_rises != tokens)
            fail($sformatf("req_out rose %0d times for %0d tokens", req_rises, tokens));
        $display("pipeline: longest wait %0.3f ns", longest);
        $display("pipeline: %0d tokens passed", tokens);
        $finish;
    end
endmodule
