// Self-checking testbench of brr_cal around a behavioural load-pair plant

`timescale 1ns / 1ps

module tb_brr_cal;

    localparam real PERIOD = 1000.0;
    localparam int SETTLE_EDGES = 42;
    localparam int ROUND_EDGES = 22;
    localparam int READY_EDGE = 161;
    localparam int RANDOM_CASES = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bias_ok = 1'b0;
    logic       decision = 1'b0;
    logic       ready, swap, track_a, track_b, strobe;
    logic [4:0] dac;

    int  passed = 0;
    int  failed = 0;
    int  cases = 0;
    int  seed = 32'h5eed;
    real offset = 0.0;

    brr_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // plant
    // The comparator latch resolves on the rising strobe and holds its result
    // until the next strobe, as the SR latch of brr_comparator does.
    always @(posedge strobe) decision <= #20 (real'(dac) < offset);

    function automatic void check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (offset %0.3f, t = %0t)", what, offset, $time);
        end
    endfunction

    function automatic logic [4:0] expected_code(input real value);
        int code;
        if (value <= 0.0) return 5'd0;
        code = $rtoi(value);
        if (real'(code) == value) code = code - 1;
        if (code > 31) code = 31;
        return 5'(code);
    endfunction

    // trial code of every round and the final code, by the successive approximation
    function automatic logic [4:0] trial_code(input real value, input int round);
        logic [4:0] kept = '0;
        logic [4:0] trial;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            trial = kept | (5'd1 << bit_index);
            if (4 - bit_index == round) return trial;
            if (real'(trial) < value) kept = trial;
        end
        return kept;
    endfunction

    // control outputs {ready, swap, track_a, track_b, strobe} after a given edge
    function automatic logic [4:0] expected_control(input int edge_index);
        int phase;
        if (edge_index < SETTLE_EDGES + 1) return 5'b00110;
        if (edge_index >= READY_EDGE) return 5'b10000;
        if (edge_index >= SETTLE_EDGES + 1 + 5 * ROUND_EDGES) return 5'b00000;
        phase = (edge_index - SETTLE_EDGES - 1) % ROUND_EDGES;
        if (phase < 9) return 5'b00100;
        if (phase == 9) return 5'b00000;
        if (phase < 19) return 5'b01010;
        if (phase == 19) return 5'b01000;
        if (phase == 20) return 5'b01001;
        return 5'b01000;
    endfunction

    function automatic logic [4:0] expected_dac(input int edge_index, input real value);
        int round;
        if (edge_index < SETTLE_EDGES + 1) return 5'd16;
        round = (edge_index - SETTLE_EDGES - 1) / ROUND_EDGES;
        return trial_code(value, round > 5 ? 5 : round);
    endfunction

    function automatic bit outputs_idle();
        return {ready, swap, track_a, track_b, strobe} == 5'b00110 && dac == 5'd16;
    endfunction

    // Raise bias_ok between edges, so that the next rising edge is edge 1,
    // then compare every output after each edge with the schedule.
    task automatic run_search(input real value, input int edges, output int mismatches,
                              output int ready_edge);
        mismatches = 0;
        ready_edge = 0;
        offset = value;
        decision <= !(16.0 < value);

        @(negedge clk);
        bias_ok = 1'b1;
        for (int edge_index = 1; edge_index <= edges; edge_index++) begin
            @(posedge clk);
            #1;
            if (ready && ready_edge == 0) ready_edge = edge_index;
            if ({ready, swap, track_a, track_b, strobe} !== expected_control(edge_index) ||
                dac !== expected_dac(edge_index, value)) begin
                if (mismatches < 4)
                    $display("  edge %0d: control %b dac %0d, expected %b dac %0d", edge_index,
                             {ready, swap, track_a, track_b, strobe}, dac,
                             expected_control(edge_index), expected_dac(edge_index, value));
                mismatches++;
            end
        end
    endtask

    task automatic drop_bias(input int low_edges);
        @(negedge clk);
        bias_ok = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check(outputs_idle(), "outputs idle three edges after bias_ok falls");
        repeat (low_edges) begin
            @(posedge clk);
            #1;
        end
        check(outputs_idle(), "outputs idle while bias_ok is low");
    endtask

    task automatic full_case(input real value);
        int mismatches, ready_edge;
        cases++;
        run_search(value, READY_EDGE + 5, mismatches, ready_edge);
        check(mismatches == 0, "schedule of every output");
        check(ready_edge == READY_EDGE, $sformatf("ready on edge %0d", ready_edge));
        check(dac == expected_code(value), $sformatf("final code %0d, expected %0d", dac,
                                                     expected_code(value)));
        drop_bias(3);
    endtask

    initial begin
        int mismatches, ready_edge;

        repeat (3) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(outputs_idle(), "outputs idle out of reset with bias_ok low");

        // every whole offset, then fixed-seed fractional ones
        for (int code = 0; code < 32; code++) full_case(real'(code));
        for (int index = 0; index < RANDOM_CASES; index++)
            full_case(real'($unsigned($random(seed)) % 32000) / 1000.0 + 0.0005);

        // bias_ok falls in the third round, then the rail recovers
        cases++;
        run_search(3.0, SETTLE_EDGES + 2 * ROUND_EDGES + 12, mismatches, ready_edge);
        check(mismatches == 0, "schedule before bias_ok falls");
        drop_bias(5);
        check(!ready, "ready low after a fall in mid-search");
        run_search(28.0, READY_EDGE + 2, mismatches, ready_edge);
        check(mismatches == 0, "schedule of the search after recovery");
        check(ready_edge == READY_EDGE, "ready on time after recovery");
        check(dac == expected_code(28.0), "final code after recovery");

        // a single sampled low cycle on bias_ok after ready also recalibrates
        cases++;
        @(negedge clk);
        bias_ok = 1'b0;
        @(negedge clk);
        bias_ok = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(!ready && dac == 5'd16, "ready falls after a one-cycle drop of bias_ok");
        drop_bias(1);
        run_search(16.0, READY_EDGE + 2, mismatches, ready_edge);
        check(mismatches == 0 && dac == expected_code(16.0), "search after a one-cycle drop");

        $display("cases = %0d", cases);
        $display("failures = %0d", failed);
        if (failed != 0) $fatal(1, "brr_cal testbench failed");
        $finish(0);
    end

    // summary last, after a fatal stop as well
    final $display("%0d passed, %0d failed", passed, failed);

endmodule
