// Real-number model of the reference as brr_cal sees it. VREF is the core's
// equation, 2.3 VBE plus the PTAT gain times VT ln 8, plus the load pair's offset
// across R1 in the present swap position, with the DAC's share of it, times the
// gain from R1 to VREF. The two holds, the comparator and the start-up are
// behavioural. benches/model.sh fits every parameter from transistor-level runs
// at its corner and seed; the defaults are its fit at typical, sample 1.

`timescale 1ns / 1ps

module brr_model #(
    // temperature of the run
    parameter real TEMP_C = 27.0,

    // VBE of Q4, VG0 - (VG0 - VBE_FIT) T/T_FIT - ETA VT ln(T/T_FIT), through three temperatures
    parameter real TEMP_FIT_C = 27.0,
    parameter real VBE_FIT = 0.6179,
    parameter real VG0 = 0.9782,
    parameter real ETA = 3.302,

    // chain at trim 32, fitted together on VREF through the same three temperatures
    // These are effective values. The node voltages at 27 C alone give 2.31 and 16.9,
    // but that pair misses VREF at 110 C by about 15 mV.
    parameter real VBE_MULT = 2.185,
    parameter real PTAT_GAIN = 18.334,

    // Rtrim LSB, from the bit 5 segment over R1
    parameter real TRIM_GAIN_STEP = 0.04158,

    // voltage across R1 beyond VT ln 8 at DAC code 16, swap low (A) and high (B)
    parameter real OFFSET_A = 1.025e-3,
    parameter real OFFSET_B = 1.264e-3,

    // change of that voltage per DAC code in each position
    parameter real DAC_SLOPE_A = -33.92e-6,
    parameter real DAC_SLOPE_B = 33.84e-6,

    // VREF per volt across R1 beyond VT ln 8 at trim 32, through every DAC code of both positions
    parameter real OFFSET_GAIN = 18.366,

    // rail
    parameter real VDD_FIT = 3.3,
    parameter real LINE_SLOPE = -0.39e-3,

    // comparator: decision high when held A exceeds held B by more than this
    parameter real CMP_OFFSET = -7.8e-6,
    parameter real CMP_DELAY_NS = 46.4,

    // start-up: released once the rail passes VDD_RELEASE, bias_ok T_BIAS_OK_NS later
    parameter real VDD_RELEASE = 1.478,
    parameter real TAU_START_NS = 2008.0,
    parameter real T_BIAS_OK_NS = 7222.0,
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
    real vbe, trim_step, offset, vref_settled;

    // core equation
    always @* begin
        t_kelvin     = TEMP_C + KELVIN;
        t_fit_kelvin = TEMP_FIT_C + KELVIN;
        vt           = BOLTZMANN_OVER_Q * t_kelvin;

        vbe = VG0 - (VG0 - VBE_FIT) * t_kelvin / t_fit_kelvin
              - ETA * vt * $ln(t_kelvin / t_fit_kelvin);

        trim_step = TRIM_GAIN_STEP * ($itor(trim) - 32.0);

        offset = swap ? OFFSET_B + DAC_SLOPE_B * ($itor(dac) - 16.0)
                      : OFFSET_A + DAC_SLOPE_A * ($itor(dac) - 16.0);

        vref_settled = VBE_MULT * vbe
                     + (PTAT_GAIN + trim_step) * vt * $ln(8.0)
                     + (OFFSET_GAIN + trim_step) * offset
                     + LINE_SLOPE * (vdd - VDD_FIT);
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
