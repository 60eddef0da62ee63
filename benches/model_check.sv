// brr_cal and the fitted model through one rail ramp, and the model at the transistors' code
// fit.svh, written by benches/model_fit.py in the run folder, defines MODEL_FIT,
// RAIL and RAMP_NS.

`timescale 1ns / 1ps
`include "fit.svh"

module model_check;

    real        vdd = 0.0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] trim = 6'd32;

    logic       bias_ok, decision, ready, swap, track_a, track_b, strobe;
    logic [4:0] dac;
    real        vref;

    brr_cal cal (
        .clk, .rst_n, .bias_ok, .decision, .ready, .swap, .track_a, .track_b, .strobe, .dac
    );

    brr_model #(`MODEL_FIT) model (
        .vdd, .trim, .swap, .track_a, .track_b, .strobe, .dac, .vref, .decision, .bias_ok
    );

    // static copy at the transistors' final code
    logic [4:0] transistor_code;
    real        vref_at_code;

    brr_model #(`MODEL_FIT) at_code (
        .vdd, .trim, .swap(1'b0), .track_a(1'b1), .track_b(1'b1), .strobe(1'b0),
        .dac(transistor_code), .vref(vref_at_code), .decision(), .bias_ok()
    );

    always #500 clk = ~clk;

    // rail ramp from 0 in 10 ns steps, reset released at 2 us
    initial begin
        for (int step = 1; step <= int'(`RAMP_NS / 10.0); step++) begin
            #10;
            vdd = `RAIL * step * 10.0 / `RAMP_NS;
        end
        vdd = `RAIL;
    end

    initial #2000 rst_n = 1'b1;

    initial begin
        if (!$value$plusargs("code=%d", transistor_code)) begin
            $display("model_check: no +code= given");
            $fatal(1);
        end
        fork
            wait (ready);
            #400000;
        join_any
        if (!ready) begin
            $display("model_check: ready did not rise by 400 us");
            $fatal(1);
        end
        #1000;
        $display("model code %0d", dac);
        $display("model vref_at_code %.7f", vref_at_code);
        $display("model ready_us %.3f", $realtime / 1000.0);
        $finish;
    end

endmodule
