// Reset test of brr_cal: no output may be unknown once rst_n is low

`timescale 1ns / 1ps

module tb_brr_cal_reset;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       bias_ok;
    logic       decision;
    logic       ready, swap, track_a, track_b, strobe;
    logic [4:0] dac;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    brr_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [9:0] outputs();
        return {ready, swap, track_a, track_b, strobe, dac};
    endfunction

    // The sample is copied first because $isunknown of a function call always
    // reads as unknown in Icarus 13.
    function automatic void check_known(input string what);
        logic [9:0] sample;
        sample = outputs();
        if ($isunknown(sample)) begin
            unknown_outputs++;
            failed++;
            $display("FAIL %s: outputs %b at t = %0t", what, outputs(), $time);
        end else begin
            passed++;
        end
    endfunction

    function automatic void check_reset_values(input string what);
        if (outputs() === {5'b00110, 5'd16}) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: outputs %b at t = %0t", what, outputs(), $time);
        end
    endfunction

    initial begin
        // reset with every other input unknown
        rst_n = 1'b0;
        bias_ok = 1'bx;
        decision = 1'bx;
        #1;
        check_known("at reset");
        check_reset_values("at reset");
        repeat (5) begin
            @(posedge clk);
            #1;
            check_known("clocked in reset");
            check_reset_values("clocked in reset");
        end

        // release with known inputs and run a whole search
        @(negedge clk);
        bias_ok = 1'b0;
        decision = 1'b0;
        #200 rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1;
            check_known("after release");
            check_reset_values("after release");
        end
        bias_ok = 1'b1;
        repeat (190) begin
            @(posedge clk);
            #1;
            decision = ~decision;
            check_known("during the search");
        end
        if (ready === 1'b1) passed++;
        else begin
            failed++;
            $display("FAIL ready not asserted after the search");
        end

        // asynchronous reset in the middle of a round, away from any edge
        bias_ok = 1'b0;
        repeat (4) @(posedge clk);
        bias_ok = 1'b1;
        repeat (60) @(posedge clk);
        #250 rst_n = 1'b0;
        #1;
        check_known("asynchronous reset");
        check_reset_values("asynchronous reset");
        #500 rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1;
            check_known("after the second release");
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        if (failed != 0) $fatal(1, "brr_cal reset test failed");
        $finish(0);
    end

    // summary last, after a fatal stop as well
    final $display("%0d passed, %0d failed", passed, failed);

endmodule
