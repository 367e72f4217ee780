// ----------------------------------------------------------------------
// counter_tb.v  Testbench of the mapped counter
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module counter_tb;

    localparam PERIOD = 10;
    localparam CYCLES = 20;
    localparam SETTLE = 2;

    reg        clk     = 1'b0;
    reg        reset_n = 1'b0;
    wire [3:0] count;
    reg  [3:0] expected;
    integer    checks = 0;
    integer    misses = 0;
    integer    cycle;

    counter dut (
        .clk     (clk),
        .reset_n (reset_n),
        .count   (count)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Time limit, so that a netlist that never counts still ends
    initial begin
        #(PERIOD * (CYCLES + 20));
        $display("counter_tb: time limit reached");
        $finish(0);
    end

    // Each check prints its own line, so that the tool can redo the comparison
    task check(input [8*12-1:0] event_name, input integer number);
        begin
            checks = checks + 1;
            if (number < 0)
                $display("counter_tb: %0s count %b", event_name, count);
            else
                $display("counter_tb: %0s %0d count %b", event_name, number, count);
            if (count !== expected) begin
                misses = misses + 1;
                $display("counter_tb: miss, expected %b", expected);
            end
        end
    endtask

    initial begin
        // Reset held across two rising edges
        expected = 4'd0;
        repeat (2) @(posedge clk);
        #SETTLE check("reset", -1);

        // Release between edges and count past the wrap
        @(negedge clk) reset_n = 1'b1;
        for (cycle = 1; cycle <= CYCLES; cycle = cycle + 1) begin
            @(posedge clk);
            expected = expected + 4'd1;
            #SETTLE check("clock", cycle);
        end

        // Asynchronous reset between edges, checked before the next edge
        @(negedge clk) reset_n = 1'b0;
        expected = 4'd0;
        #SETTLE check("async_reset", -1);
        @(posedge clk);
        #SETTLE check("held", -1);

        // Count again after release
        @(negedge clk) reset_n = 1'b1;
        for (cycle = CYCLES + 1; cycle <= CYCLES + 3; cycle = cycle + 1) begin
            @(posedge clk);
            expected = expected + 4'd1;
            #SETTLE check("clock", cycle);
        end

        if (misses == 0)
            $display("counter_tb: pass %0d checks", checks);
        else
            $display("counter_tb: fail %0d of %0d checks", misses, checks);
        $finish(0);
    end

endmodule
