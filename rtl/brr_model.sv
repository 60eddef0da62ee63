// Real-number model of the reference as brr_cal sees it. VREF is the core's
// equation, 2.3 VBE plus the PTAT gain times the voltage across R1, where that
// voltage is VT ln 8 plus the load pair's offset in the present swap position
// and the DAC's share of it. The two holds, the comparator and the start-up are
// behavioural. benches/model.sh fits every parameter from transistor-level runs;
// the defaults are one such fit at the typical corner (seed 1, extracted core).

`timescale 1ns / 1ps

module brr_model #(
    // temperature of the run
    parameter real TEMP_C = 27.0,

    // VBE of Q4, VG0 - (VG0 - VBE_FIT) T/T_FIT - ETA VT ln(T/T_FIT), fitted at 0, 55, 110 C
    parameter real TEMP_FIT_C = 55.0,
    parameter real VBE_FIT = 0.6597,
    parameter real VG0 = 1.1724,
    parameter real ETA = 3.72,

    // chain: (2 + Ra/Rb) and 1 + (R2 + Rlow + Rtrim)/R1 at trim 32, from node voltages
    parameter real VBE_MULT = 2.318,
    parameter real PTAT_GAIN = 16.73,
    parameter real TRIM_GAIN_STEP = 0.0497,

    // voltage across R1 beyond VT ln 8 at DAC code 16, swap low (A) and high (B)
    parameter real OFFSET_A = 0.0,
    parameter real OFFSET_B = 0.0,

    // change of that voltage per DAC code in each position
    parameter real DAC_SLOPE_A = -36.0e-6,
    parameter real DAC_SLOPE_B = 36.0e-6,

    // rail
    parameter real VDD_FIT = 3.3,
    parameter real LINE_SLOPE = 0.3e-3,

    // comparator: decision high when held A exceeds held B by more than this
    parameter real CMP_OFFSET = 0.0,
    parameter real CMP_DELAY_NS = 50.0,

    // start-up: released once the rail passes VDD_RELEASE, bias_ok T_BIAS_OK_NS later
    parameter real VDD_RELEASE = 2.0,
    parameter real TAU_START_NS = 4000.0,
    parameter real T_BIAS_OK_NS = 12000.0,
    parameter real UPDATE_NS = 50.0
) (
    input  real        vdd,
    input  logic [5:0] trim,
    input  logic       swap,
    input  logic       track_a,
    input  logic       track_b,
    input  logic       strobe,
    input  logic [4:0] dac,
    output real        vref,
    output logic       decision,
    output logic       bias_ok
);

    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
    localparam real KELVIN = 273.15;

    real t_kelvin, t_fit_kelvin, vt;
    real vbe, ptat_gain, offset, across_r1, vref_settled;

    // core equation
    always @* begin
        t_kelvin     = TEMP_C + KELVIN;
        t_fit_kelvin = TEMP_FIT_C + KELVIN;
        vt           = BOLTZMANN_OVER_Q * t_kelvin;

        vbe = VG0 - (VG0 - VBE_FIT) * t_kelvin / t_fit_kelvin
              - ETA * vt * $ln(t_kelvin / t_fit_kelvin);

        ptat_gain = PTAT_GAIN + TRIM_GAIN_STEP * ($itor(trim) - 32.0);

        offset = swap ? OFFSET_B + DAC_SLOPE_B * ($itor(dac) - 16.0)
                      : OFFSET_A + DAC_SLOPE_A * ($itor(dac) - 16.0);

        across_r1 = vt * $ln(8.0) + offset;

        vref_settled = VBE_MULT * vbe + ptat_gain * across_r1 + LINE_SLOPE * (vdd - VDD_FIT);
    end

    // start-up
    // VREF rises with one time constant from the release, and below the release
    // level it falls with the same one, which stands in for the rail dropping out.
    real  envelope = 0.0;
    real  released_at = 0.0;
    logic released = 1'b0;

    initial bias_ok = 1'b0;

    always begin
        #(UPDATE_NS);
        if (vdd >= VDD_RELEASE) begin
            if (!released)
                released_at = $realtime;
            released = 1'b1;
            envelope = 1.0 - (1.0 - envelope) * $exp(-UPDATE_NS / TAU_START_NS);
            bias_ok  = ($realtime - released_at >= T_BIAS_OK_NS);
        end else begin
            released = 1'b0;
            envelope = envelope * $exp(-UPDATE_NS / TAU_START_NS);
            bias_ok  = 1'b0;
        end
    end

    always @* vref = envelope * vref_settled;

    // holds and comparator
    real held_a = 0.0;
    real held_b = 0.0;

    always @(track_a, vref)
        if (track_a) held_a = vref;

    always @(track_b, vref)
        if (track_b) held_b = vref;

    initial decision = 1'b0;

    always @(posedge strobe)
        if (released)
            decision <= #(CMP_DELAY_NS) (held_a - held_b > CMP_OFFSET);

    always @(negedge released) decision = 1'b0;

endmodule
