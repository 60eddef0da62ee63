// Prints the parameters of brr_model that calbench converts its cases with

`timescale 1ns / 1ps

module model_defaults;

    real vdd = 0.0;

    brr_model model (
        .vdd     (vdd),
        .trim    (6'd32),
        .swap    (1'b0),
        .track_a (1'b1),
        .track_b (1'b1),
        .strobe  (1'b0),
        .dac     (5'd16),
        .vref    (),
        .decision(),
        .bias_ok ()
    );

    initial begin
        $display("DAC_SLOPE_A %.17g", model.DAC_SLOPE_A);
        $display("DAC_SLOPE_B %.17g", model.DAC_SLOPE_B);
        $display("OFFSET_B %.17g", model.OFFSET_B);
        $display("OFFSET_GAIN %.17g", model.OFFSET_GAIN);
        $finish(0);
    end

endmodule
