// Calibration bench: brr_cal driving brr_model through one case of tests/cases/calbench.txt

`timescale 1ns / 1ps

module calbench #(
    parameter string CASE_NAME = "",

    // the model's own defaults, as model_defaults.sv prints them
    parameter real DAC_SLOPE_A = 0.0,
    parameter real DAC_SLOPE_B = 0.0,
    parameter real OFFSET_B = 0.0,
    parameter real OFFSET_GAIN = 0.0,

    // load-pair offset in DAC codes, so the null sits at 16 + OFFSET_CODES
    parameter real OFFSET_CODES = 0.0,

    // comparator offset in DAC codes at trim 32
    parameter real CMP_OFFSET_CODES = 0.0,

    parameter int    TRIM = 32,
    parameter real   VDD = 3.3,
    parameter real   RAMP_US = 10.0,
    parameter string STUCK = "",
    parameter int    DIP_CYCLE = 0,
    parameter real   DIP_US = 5.0,
    parameter real   DIP_VDD = 1.5,
    parameter int    RESET_CYCLE = 0,
    parameter real   RESET_US = 2.0,
    parameter real   DEADLINE_US = 0.0
);

    localparam real PERIOD = 1000.0;
    localparam int ROUNDS = 5;

    // The sequencer sees bias_ok two edges after it is sampled, and ready comes 158
    // cycles after the first edge on which it sees it, which is its 159th edge with
    // bias_ok high and edge 161 counted from the first sample.
    localparam int READY_SEEN = 159;
    localparam int SYNC_EDGES = 2;

    // Clock edges sit 30 ns off the model's 50 ns update grid and no rail step falls on
    // it, so bias_ok never changes on an edge and vdd never on an update.
    localparam real CLOCK_DELAY = 130.0;
    localparam real RAIL_STEP = 25.0;
    localparam real RAMP_START = 5010.0;
    localparam real RESET_RELEASE = 2370.0;
    localparam real EVENT_DELAY = 240.0;
    localparam real DIP_SLEW = 1000.0;
    localparam real CHECK_DELAY = 20.0;

    localparam real RUN_AFTER = 250.0e3;
    localparam real TIME_LIMIT = RAMP_START + RAMP_US * 1.0e3 + 2.0e6;

    // A trial code closer than this to the null can go either way, because the holds
    // see the start-up envelope and the rail ramp, which the expected codes leave out.
    localparam real MARGIN_CODES = 0.05;

    localparam logic [9:0] IDLE = {5'b00110, 5'd16};

    // model and controller
    logic       clk = 1'b0;
    logic       rst_n;
    real        vdd = 0.0;
    logic [5:0] trim = TRIM[5:0];
    real        vref;
    logic       bias_ok;
    logic       decision_model;
    wire        decision;
    logic       ready, swap, track_a, track_b, strobe;
    logic [4:0] dac;
    string      stuck = STUCK;

    brr_model #(
        .OFFSET_A   (OFFSET_B + OFFSET_CODES * (DAC_SLOPE_B - DAC_SLOPE_A)),
        .OFFSET_B   (OFFSET_B),
        .DAC_SLOPE_A(DAC_SLOPE_A),
        .DAC_SLOPE_B(DAC_SLOPE_B),
        .OFFSET_GAIN(OFFSET_GAIN),
        .CMP_OFFSET (CMP_OFFSET_CODES * OFFSET_GAIN * (DAC_SLOPE_B - DAC_SLOPE_A))
    ) model (
        .vdd     (vdd),
        .trim    (trim),
        .swap    (swap),
        .track_a (track_a),
        .track_b (track_b),
        .strobe  (strobe),
        .dac     (dac),
        .vref    (vref),
        .decision(decision_model),
        .bias_ok (bias_ok)
    );

    assign decision = decision_model;

    brr_cal cal (
        .clk     (clk),
        .rst_n   (rst_n),
        .bias_ok (bias_ok),
        .decision(decision),
        .ready   (ready),
        .swap    (swap),
        .track_a (track_a),
        .track_b (track_b),
        .strobe  (strobe),
        .dac     (dac)
    );

    // failure record, one entry for each kind
    int    checks = 0;
    int    failures = 0;
    string failed_kinds[$];
    string failed_details[$];
    int    failed_counts[$];

    function automatic void check(input bit condition, input string kind, input string detail);
        checks++;
        if (condition) return;
        failures++;
        foreach (failed_kinds[index])
            if (failed_kinds[index] == kind) begin
                failed_counts[index]++;
                return;
            end
        failed_kinds.push_back(kind);
        failed_details.push_back(detail);
        failed_counts.push_back(1);
    endfunction

    function automatic string now_us();
        return $sformatf("at %0.3f us", $realtime / 1.0e3);
    endfunction

    // expected search
    function automatic real gain();
        return model.OFFSET_GAIN + model.TRIM_GAIN_STEP * (real'(TRIM) - 32.0);
    endfunction

    // held A minus held B beyond the comparator offset, from the model's equation
    function automatic real excess(input logic [4:0] code);
        real across_r1;
        across_r1 = model.OFFSET_A - model.OFFSET_B
                    + (model.DAC_SLOPE_A - model.DAC_SLOPE_B) * (real'(code) - 16.0);
        return gain() * across_r1 - model.CMP_OFFSET;
    endfunction

    function automatic bit decides(input logic [4:0] code);
        if (stuck == "high") return 1'b1;
        if (stuck == "low") return 1'b0;
        return excess(code) > 0.0;
    endfunction

    // code on the DAC in a round (0 to 4), or the final code for round 5
    function automatic logic [4:0] trial_code(input int round);
        logic [4:0] kept;
        logic [4:0] trial;
        kept = '0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            trial = kept | (5'd1 << bit_index);
            if (4 - bit_index == round) return trial;
            if (decides(trial)) kept = trial;
        end
        return kept;
    endfunction

    // smallest distance of a trial code from the null, in DAC codes
    function automatic real margin();
        real step, smallest, distance;
        step = gain() * (model.DAC_SLOPE_B - model.DAC_SLOPE_A);
        smallest = 1.0e9;
        for (int round = 0; round < ROUNDS; round++) begin
            distance = excess(trial_code(round)) / step;
            if (distance < 0.0) distance = -distance;
            if (distance < smallest) smallest = distance;
        end
        return smallest;
    endfunction

    logic [4:0] final_code;

    // clock
    initial begin
        #(CLOCK_DELAY);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // forced decision
    initial begin
        if (stuck == "high") force decision = 1'b1;
        else if (stuck == "low") force decision = 1'b0;
    end

    // rail
    bit  ramp_done = 1'b0;
    bit  rail_done = 1'b0;
    bit  dip_requested = 1'b0;
    bit  dip_started = 1'b0;

    task automatic slew(input real target, input real duration);
        real start;
        int  steps;
        start = vdd;
        steps = duration > RAIL_STEP ? $rtoi(duration / RAIL_STEP) : 1;
        for (int step = 1; step <= steps; step++) begin
            #(RAIL_STEP);
            vdd = start + (target - start) * real'(step) / real'(steps);
        end
    endtask

    initial begin
        #(RAMP_START);
        slew(VDD, RAMP_US * 1.0e3);
        ramp_done = 1'b1;

        if (DIP_CYCLE > 0) begin
            check(!dip_requested, "dip requested during the rail ramp",
                  $sformatf("(cycle %0d)", DIP_CYCLE));
            wait (dip_requested);
            #(EVENT_DELAY);
            dip_started = 1'b1;
            slew(DIP_VDD, DIP_SLEW);
            #(DIP_US * 1.0e3);
            slew(VDD, DIP_SLEW);
        end
        rail_done = 1'b1;
    end

    // reset
    bit reset_done = 1'b0;
    bit reset_requested = 1'b0;
    bit reset_started = 1'b0;

    // Reset is applied 10 ns in, because a fall at time 0 can reach brr_cal before its
    // processes are waiting for it.
    initial begin
        #10 rst_n = 1'b0;
        #(RESET_RELEASE - 10.0) rst_n = 1'b1;

        if (RESET_CYCLE > 0) begin
            wait (reset_requested);
            #(EVENT_DELAY);
            reset_started = 1'b1;
            rst_n = 1'b0;
            #(RESET_US * 1.0e3) rst_n = 1'b1;
        end
        reset_done = 1'b1;
    end

    // what the sequencer has seen of bias_ok
    int         edge_count = 0;
    int         first_edge = 0;
    int         cycle = 0;
    logic [1:0] history = '0;
    int         seen = 0;
    int         expected_rises = 0;
    int         strobes = 0;

    always @(negedge rst_n) begin
        logic [9:0] outputs;
        history = '0;
        seen = 0;
        strobes = 0;
        #5;
        outputs = {ready, swap, track_a, track_b, strobe, dac};
        check(outputs === IDLE, "outputs not at reset values after rst_n falls",
              $sformatf("%b %0d %s", outputs[9:5], dac, now_us()));
    end

    always @(posedge clk) begin
        edge_count++;
        if (rst_n !== 1'b1) begin
            history = '0;
            seen = 0;
        end else begin
            seen = history[SYNC_EDGES - 1] ? seen + 1 : 0;
            history = {history[0], bias_ok === 1'b1};
        end
        if (seen == 0) strobes = 0;
        if (seen == READY_SEEN) expected_rises++;

        if (first_edge == 0 && history[0]) first_edge = edge_count;
        cycle = first_edge == 0 ? 0 : edge_count - first_edge + 1;
        if (DIP_CYCLE > 0 && cycle == DIP_CYCLE) dip_requested = 1'b1;
        if (RESET_CYCLE > 0 && cycle == RESET_CYCLE) reset_requested = 1'b1;
    end

    // outputs after every edge
    // The outputs are copied before $isunknown, which Icarus 13 can read as true for a
    // concatenation of known bits.
    always @(posedge clk) begin
        logic [9:0] outputs;
        #(CHECK_DELAY);
        outputs = {ready, swap, track_a, track_b, strobe, dac};

        check(!$isunknown(outputs), "unknown output", $sformatf("%b %s", outputs, now_us()));

        if (rst_n !== 1'b1) begin
            check(outputs === IDLE, "outputs not at reset values in reset",
                  $sformatf("%b %0d %s", outputs[9:5], dac, now_us()));
        end else if (seen == 0) begin
            check(outputs === IDLE, "outputs not idle with bias_ok low",
                  $sformatf("%b %0d %s", outputs[9:5], dac, now_us()));
            check(ready === 1'b0, "ready high with bias_ok low", now_us());
        end else if (seen < READY_SEEN) begin
            check(ready === 1'b0, "ready early",
                  $sformatf("on edge %0d after bias_ok was sampled, expected %0d",
                            seen + SYNC_EDGES, READY_SEEN + SYNC_EDGES));
        end else begin
            check(ready === 1'b1, "ready low after its edge",
                  $sformatf("on edge %0d after bias_ok was sampled, %s", seen + SYNC_EDGES,
                            now_us()));
            check(swap === 1'b0, "swap high after ready", now_us());
            check(strobe === 1'b0, "strobe after ready", now_us());
            check(dac === final_code, "final code",
                  $sformatf("%0d, expected %0d", dac, final_code));
            if (seen == READY_SEEN)
                check(strobes == ROUNDS, "strobes before ready",
                      $sformatf("%0d, expected %0d", strobes, ROUNDS));
        end
    end

    // holds and strobes
    logic       hold_a_swap = 1'bx;
    logic       hold_b_swap = 1'bx;
    logic [4:0] hold_a_code = 'x;
    logic [4:0] hold_b_code = 'x;

    always @(negedge track_a) begin
        #1;
        hold_a_swap = swap;
        hold_a_code = dac;
    end

    always @(negedge track_b) begin
        #1;
        hold_b_swap = swap;
        hold_b_code = dac;
    end

    always @(posedge strobe) begin
        #1;
        check(track_a === 1'b0 && track_b === 1'b0, "strobe with a hold tracking", now_us());
        check(hold_a_swap === 1'b0, "hold A taken with swap high", now_us());
        check(hold_b_swap === 1'b1, "hold B taken with swap low", now_us());
        check(hold_a_code === dac && hold_b_code === dac, "code changed between the holds",
              $sformatf("A %0d, B %0d, strobe %0d %s", hold_a_code, hold_b_code, dac, now_us()));
        check(strobes < ROUNDS, "more than five strobes in a calibration", now_us());
        check(dac === trial_code(strobes), "trial code",
              $sformatf("%0d in round %0d, expected %0d", dac, strobes + 1, trial_code(strobes)));
        strobes++;

        @(posedge clk);
        #1;
        check(strobe === 1'b0, "strobe longer than one cycle", now_us());
    end

    // ready
    int  ready_rises = 0;
    real first_ready = -1.0;

    always @(posedge ready) begin
        ready_rises++;
        if (first_ready < 0.0) first_ready = $realtime;
    end

    // event log
    always @(bias_ok) $display("%0.3f us: bias_ok %b, cycle %0d", $realtime / 1.0e3, bias_ok, cycle);
    always @(rst_n) $display("%0.3f us: rst_n %b, cycle %0d", $realtime / 1.0e3, rst_n, cycle);
    always @(ready)
        $display("%0.3f us: ready %b, code %0d, cycle %0d", $realtime / 1.0e3, ready, dac, cycle);

    // case checks and summary
    bit finished = 1'b0;

    task automatic finish_case(input bit timed_out);
        if (finished) return;
        finished = 1'b1;

        check(!timed_out, "case did not finish",
              $sformatf("within %0.0f us", TIME_LIMIT / 1.0e3));
        check(expected_rises > 0, "no calibration", "bias_ok never stayed high long enough");
        check(ready_rises == expected_rises, "ready rose",
              $sformatf("%0d times, expected %0d", ready_rises, expected_rises));
        check(ready === 1'b1, "ready low at the end", now_us());
        check(dac === final_code, "code at the end",
              $sformatf("%0d, expected %0d", dac, final_code));
        if (DIP_CYCLE > 0)
            check(dip_started, "rail dip never started", $sformatf("(cycle %0d)", DIP_CYCLE));
        if (RESET_CYCLE > 0)
            check(reset_started, "reset never applied", $sformatf("(cycle %0d)", RESET_CYCLE));
        if (DEADLINE_US > 0.0)
            check(first_ready >= 0.0 && first_ready - RAMP_START <= DEADLINE_US * 1.0e3,
                  "ready late",
                  $sformatf("%0.1f us after the ramp started, limit %0.1f us",
                            (first_ready - RAMP_START) / 1.0e3, DEADLINE_US));

        if (failures > 0) begin
            string line;
            line = $sformatf("FAIL %s:", CASE_NAME);
            foreach (failed_kinds[index]) begin
                line = {line, index == 0 ? " " : "; ", failed_kinds[index], " ",
                        failed_details[index]};
                if (failed_counts[index] > 1)
                    line = {line, $sformatf(" (%0d times)", failed_counts[index])};
            end
            $display("%s", line);
        end
        $display("calbench case %s checks %0d failed %0d calibrations %0d", CASE_NAME, checks,
                 failures, expected_rises);
        $finish(0);
    endtask

    initial begin
        logic [9:0] outputs;

        if (CASE_NAME == "")
            $fatal(1, "calbench: no case name");
        if (DAC_SLOPE_A == 0.0 && DAC_SLOPE_B == 0.0)
            $fatal(1, "calbench %s: the model's DAC slopes were not passed", CASE_NAME);
        if (TRIM < 0 || TRIM > 63)
            $fatal(1, "calbench %s: trim %0d out of range", CASE_NAME, TRIM);
        if (stuck != "" && stuck != "high" && stuck != "low")
            $fatal(1, "calbench %s: decision '%s' is neither high nor low", CASE_NAME, stuck);

        final_code = trial_code(ROUNDS);
        $display("calbench case %s expects code %0d, margin %0.3f code", CASE_NAME, final_code,
                 margin());
        if (stuck == "")
            check(margin() >= MARGIN_CODES, "decision margin",
                  $sformatf("%0.3f code, at least %0.2f needed", margin(), MARGIN_CODES));

        #11;
        outputs = {ready, swap, track_a, track_b, strobe, dac};
        check(!$isunknown(outputs), "unknown output in reset", now_us());
    end

    initial begin
        wait (rail_done && reset_done);
        #(RUN_AFTER);
        finish_case(1'b0);
    end

    initial begin
        #(TIME_LIMIT);
        finish_case(1'b1);
    end

endmodule
