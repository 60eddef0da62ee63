# broadrailref datasheet

broadrailref is a self-biased bandgap voltage reference for the 3.3 V rail of a power-management island on IHP SG13G2. It gives VREF near 2.36 V into 10 pF for the chip's LDOs and brown-out monitors, rejects the rail by more than 60 dB at 10 Hz, and draws about 16 uA. Each time the rail comes up, an on-chip controller nulls the offset of the amplifier's load pair and then raises ready.

The core hangs from VREF itself, and a current amplifier of gain K = 5.8 feeds VREF from the rail, so the rail sees only the output resistance of one long PMOS mirror. VREF is 2.3 VBE (Q4 and a VBE multiplier on Q5) plus a PTAT gain near 16.8 times the voltage across R1, which the amplifier's 8:1 bipolar pair holds at VT ln 8. The amplifier's PMOS load pair can be swapped. A successive-approximation controller compares VREF in both positions on two hold caps and sets a 5-bit offset DAC in the load pair until they agree.

The figures below come from the clean-clone CI run of commit aac960b (extracted core, the other blocks on their schematics), except the noise, an estimate from .noise described under Noise.

| figure | typical | worst over the corners |
|---|---|---|
| VREF after ready (V) | 2.3572 | within -0.60% and +0.53% of 2.3572 V |
| temperature coefficient, box, 0 to 110 C (ppm/C) | 14.8 | 27.2 |
| PSRR at 10 Hz, 2.97 V / at 1 MHz (dB) | 67.0 / 54.4 | 64.3 / 51.8 |
| line regulation, 2.97 to 3.63 V (mV) | 0.19 | 0.28 |
| ready after a 10 us ramp to 2.97 V (us) | 182.3 | 184.4 |
| rail current after ready (uA) | 16.5 | |
| parts within 1.45% of nominal after calibration, 40 seeds | | 39 of 40 (slow, 110 C) |
| output noise, 0.1 to 10 Hz, estimate from .noise (uV rms) | 31.5 | 37.4 |
| area of the drawn core (um2) | 68,524 | |

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| vdd | 3.3 V | supply | rail, 2.97 to 3.63 V |
| vss | | supply | ground |
| vdd_logic | 1.2 V | supply | supply of the controller and the low side of the level shifters |
| vref | analog | out | reference output, for 10 pF and the LDO inputs |
| trim[5:0] | 1.2 V | in | static Rtrim code, 32 in normal use |
| clk | 1.2 V | in | 1 MHz clock of the controller |
| rst_n | 1.2 V | in | asynchronous reset of the controller, active low |
| ready | 1.2 V | out | VREF is calibrated |
| swap, track_a, track_b, strobe, dac[4:0] | 1.2 V | internal | controller to the reference, through level-up shifters |
| decision, bias_ok | 1.2 V | internal | reference to the controller, through level-down shifters |

The controller (rtl/brr_cal.sv) sits in the sg13g2_stdcell domain beside the analog macro. The eleven internal nets cross between the two, and the macro's level shifters take them to and from the 3.3 V side.

## Operating conditions

| quantity | min | typical | max |
|---|---|---|---|
| rail vdd (V) | 2.97 | 3.3 | 3.63 |
| logic supply vdd_logic (V) | 1.08 | 1.2 | 1.32 |
| temperature (C) | 0 | 27 | 110 |
| load on vref (pF) | | 10 | |
| clock (MHz) | | 1 | |
| rail ramp at power-up | 10 us | | 1 ms |

The corners used throughout are typical (tt, typical passives and bipolars, 3.3 V, 27 C), slow (ss, wcs passives and bipolars, 2.97 V, 0 C) and fast (ff, bcs passives and bipolars, 3.63 V, 110 C). Rows that name other temperatures or rails are run there as well.

## Calibration sequence

After rst_n is released, brr_cal holds ready low, swap low, both holds tracking and the DAC at 16. bias_ok rises once the start-up has handed over to the self-biased loop and the rail is 0.3 V above VREF. It passes two flip-flops, and the controller then waits 40 cycles, because VREF still rings for some tens of microseconds after the hand-over. Each of the five rounds then decides one DAC bit from the MSB. The round tracks VREF with load A as the diode, opens hold A, swaps, tracks with load B, opens hold B and strobes the comparator. The bit is kept when VREF in position A is above VREF in position B. After the LSB the final code is held with swap low for 8 cycles and ready rises.

The times in the table come from two runs at typical, 3.3 V and 27 C: bias_ok from the start-up runs of bench model (8 seeds, controls static), and ready from the whole-circuit start-up of `make plots` (brr_cal in d_cosim, extracted core, circuit of commit 9b59090). The times between are counted back from ready in cycles. At 2.97 V and the ends of the temperature range ready comes between 174.3 and 184.4 us (row startup).

| step | cycles | end at typical, 10 us ramp to 3.3 V, 27 C (us) |
|---|---|---|
| ramp, start-up until bias_ok | | 11.7 to 11.9 |
| synchroniser and wait | 42 | 54.4 |
| five rounds of 22 (9 tracking A, 9 tracking B, then the strobe and the decision) | 110 | 164.4 |
| final code held | 8 | 172.4 |
| ready | 158 after bias_ok is synchronised | 172.4 |

A fall of bias_ok at any time, such as a dip of the rail, returns the controller to its wait with ready low, so every rise of the rail recalibrates. When the rail falls to 0 V, ready falls at most 2.77 us after VREF leaves its band (railoff_ready_delay).

One DAC code moves 0.065% of the sense current from one load to the other. That is a step of 1.24 mV in VREF_A - VREF_B at typical and 0.36 sigma of the load pair, and the 31 codes span 11 sigma of the pair each way. The comparator stores its preamplifier's offset while both holds track position A. Its offset sigma is 0.049 mV over 40 seeds at typical, and its budget of offset, noise, kickback and settling is 0.21 mV at typical and at fast, against a quarter step of 0.31 and 0.35 mV (doc/block_results.md; the settling term is from cal_settle on the extracted core, the others from the schematic).

## Performance

Every figure in this table was printed by `signoff run` in the clean-clone CI run of commit aac960b, with brr_core from its extracted layout and the other blocks on their schematics, unless the source column says otherwise. Worst is the figure nearest its limit over all corners and temperatures of the row, and the margin is its distance from the limit. Rows marked stretch gate nothing.

| row | condition | limit | typical | slow | fast | margin | source |
|---|---|---|---|---|---|---|---|
| mismatch_yield | share of 40 seeds within 1.45% after calibration, slow, 2.97 V, 0 and 110 C | at least 0.95 | | 1.000 at 0 C, 0.975 at 110 C | | 0.025 (one seed) | extracted |
| tempco | box method, 0 to 110 C, 3.3 V (ppm/C) | at most 60 | 14.8 | 13.0 | 27.2 | 32.8 | extracted |
| psrr_10hz | 2.97 V, 10 pF (dB) | at least 60 | 67.0 | 67.5 | 64.3 | 4.3 | extracted |
| psrr_1mhz | corner's rail, 10 pF (dB) | at least 25 | 54.4 | 57.8 | 51.8 | 26.8 | extracted |
| line_regulation | VREF span over 2.97 to 3.63 V (mV) | at most 2 | 0.19 | 0.17 | 0.28 | 1.72 | extracted |
| startup | 10 us ramp to 2.97 V, worst of 0 and 110 C, to ready and VREF within 0.5% (us) | at most 200 | 182.3 | 184.4 | 180.3 | 15.6 | extracted, brr_cal in d_cosim |
| supply_current | rail current after ready, 3.3 V, 27 C (uA) | at most 40 | 16.48 | | | 23.5 | extracted |
| error_3sigma, stretch | mean plus 3 sigma of the error after calibration, same seeds as mismatch_yield (%) | within 0.6 | | 1.95 at 110 C | | missed by 1.35 | extracted |
| psrr_10hz_stretch, stretch | as psrr_10hz (dB) | at least 72 | 67.0 | 67.5 | 64.3 | missed by 7.7 | extracted |
| nominal | VREF after the DC search against 2.3572 V (%) | within 0.05 | +0.001 | | | 0.049 | extracted |
| main_typical | VREF after ready, whole circuit (V) | 2.3 to 2.6 | 2.3572 | | | 0.057 | extracted, brr_cal in d_cosim |
| main_corners | VREF after ready against 2.3572 V (%) | within 1.45 | +0.001 | +0.529 | -0.603 | 0.85 | extracted, brr_cal in d_cosim |
| npn_vce | largest VCE of any npn13G2 (V) | at most 1.5 | 1.00 | 1.06 | 0.90 | 0.44 | extracted |
| stability_local | phase margin of the local loop into 10 pF (deg) | at least 45 | 61.3 | 63.7 | 58.9 | 13.9 | extracted |
| stability_global | peak gain of the global loop (dB) | at most -6 | -10.2 | -9.4 | -10.8 | 3.4 | extracted |
| slow_ramp_start | 1 ms ramp to 2.97 V, worst of 0 and 110 C, VREF against 2.3572 V (%) | within 1.45 | -0.13 | +0.64 | -0.62 | 0.81 | extracted |
| model_code | model's code against the transistors' search, 8 seeds (steps) | at most 1 | 1 | 0 | 0 | 0 | model against extracted |
| model_vref | model's VREF at the transistors' code, worst of 8 seeds (mV) | at most 3 | 0.040 | 0.036 | 0.056 | 2.94 | model against extracted |
| logic_bench | failed cases of the calibration bench | 0 | 0 | | | | brr_cal and the model in Icarus |
| logic_cases | cases of the calibration bench | at least 40 | 61 | | | 21 | brr_cal and the model in Icarus |
| reset_test | unknown outputs after reset | 0 | 0 | | | | brr_cal in Icarus |
| flow_setup_slack | worst setup slack over the flow's slow and fast corners, 5% derate (ns) | at least 0 | 299.9 | | | 299.9 | routed brr_cal |
| flow_hold_slack | worst hold slack, same corners (ns) | at least 0 | 0.125 | | | 0.125 | routed brr_cal |
| flow_route_violations | detailed-route violations | 0 | 0 | | | | routed brr_cal |

The design adds its own rows beside the specification's, in signoff/broadrailref.toml and signoff/core.toml, from the same CI run:

| row | condition | limit | typical | slow | fast | source |
|---|---|---|---|---|---|---|
| current_amp_gain | K at the operating point | 5 to 6 | 5.78 | 5.77 | 5.79 | extracted |
| swap_residual | sigma of VREF_A - VREF_B after calibration, 40 seeds, 0 / 110 C (mV) | at most 1.68 | | 0.35 / 0.44 | | extracted |
| offset_null | whole-circuit code against the DC search, four planted load offsets (steps) | at most 1 | 1 | | | extracted, brr_cal in d_cosim |
| railoff_ready_delay | VREF out of its band to ready low, rail falling to 0 V (us) | at most 5 | 2.77 | 2.58 | 2.24 | extracted, brr_cal in d_cosim |
| railoff_ready_low | samples with ready high while the rail is down | 0 | 0 | 0 | 0 | extracted, brr_cal in d_cosim |
| railoff_code | code of the second calibration against the first (steps) | at most 1 | 0 | 0 | 0 | extracted, brr_cal in d_cosim |
| core_vref | VREF of the reference at its operating point (V) | 2.3 to 2.6 | 2.3566 | 2.3691 | 2.3423 | extracted, signoff/core.toml |

The DC and AC benches hold both track switches closed, as during the search, so vref carries the two 2.2 pF hold caps beside its 10 pF load. After ready both are open. Run that way at typical and slow, the local loop has 70.5 and 74.2 degrees of margin and psrr_1mhz is 48.8 and 53.2 dB (extracted core, commit 9136a94, before the DAC's finger caps and the latch's sizing for its power-up state; not run again since). At fast and 3.3 V the operating point of that state did not converge, so the rows are judged with the holds closed.

## Model

rtl/brr_model.sv is a real-number SystemVerilog model of the reference with the pins that brr_cal drives. VREF is written as the core's equation, one term a line:

    VREF = VBE_MULT VBE(T) + (PTAT_GAIN + TRIM_GAIN_STEP (trim - 32)) VT ln 8
         + (OFFSET_GAIN + TRIM_GAIN_STEP (trim - 32)) (OFFSET_A or OFFSET_B + DAC_SLOPE_A or DAC_SLOPE_B (dac - 16))
         + LINE_SLOPE (vdd - VDD_FIT)

with VBE(T) = VG0 - (VG0 - VBE_FIT) T / T_FIT - ETA VT ln(T / T_FIT). The holds, the comparator (CMP_OFFSET, CMP_DELAY_NS) and the start-up (VDD_RELEASE, TAU_START_NS, T_BIAS_OK_NS) are behavioural.

Bench model (benches/model.sh) fits every parameter at the corner and seed of its run, from runs of the transistors:

| parameter | taken from |
|---|---|
| VBE_FIT, VG0, ETA | VBE of Q4 at code 16 at the run's temperature and two others |
| VBE_MULT, PTAT_GAIN | VREF at code 16 at the same three temperatures, through the run's own |
| OFFSET_A, OFFSET_B, DAC_SLOPE_A, DAC_SLOPE_B | the voltage across R1 at codes 0, 16 and 31 in each position |
| OFFSET_GAIN | VREF against the voltage across R1 at those six points |
| TRIM_GAIN_STEP | the drop across the bit 5 segment of Rtrim over R1 |
| LINE_SLOPE | VREF at 2.97, 3.3 and 3.63 V at the two other temperatures |
| CMP_OFFSET, CMP_DELAY_NS | brr_comparator alone in one brr_cal round, offset by bisection to 16 uV, with rshunt raised to 1e14 (doc/notes/model-comparator-round.md) |
| VDD_RELEASE, TAU_START_NS, T_BIAS_OK_NS | a 10 us ramp of the reference with the controls static |

It then runs brr_cal with the fitted model in Icarus through a rail ramp and the whole search, and compares the final code with the transistors' own DC search at the same seed, which visits all 32 codes in both positions. The model's DAC is one step a code, fitted from three codes, so the comparison checks that the DAC is binary and linear. The chain's gains come out as effective values near 2.19 and 18.3. Node voltages at one temperature give 2.31 and 16.9, but that pair misses VREF at 110 C by about 15 mV (doc/notes/model-chain-gains.md).

The model's figures come from the same CI run (bench model, 8 seeds a corner). The transistors' codes spread over 11 to 17 at typical, 10 to 17 at slow and 12 to 17 at fast. The model found the same code on 23 of the 24 seeds. On the other (typical, seed 8) the fitted model puts VREF_A - VREF_B at code 14 at -0.040 mV, and the comparator's offset of -55 uV at that seed keeps code 14, where the DC search, which has no comparator, stops at 13.

| corner | seeds | transistors' codes | code error (steps) | worst VREF error at that code (mV) | ready in the model (us) |
|---|---|---|---|---|---|
| typical | 8 | 11 to 17 | 0 on 7 seeds, 1 on one | 0.040 | 173.5 |
| slow | 8 | 10 to 17 | 0 | 0.036 | 176.5 |
| fast | 8 | 12 to 17 | 0 | 0.056 | 172.5 |

The ready times are the model's, at the corner's own rail. A planted fault (tests/faults/dac_msb_fingers.patch), in which the DAC's MSB finger has half its gate fingers, makes the DAC non-binary, and the model then misses the transistors' code by 1 to 4 steps, by more than one step on 23 of the 24 seeds (the fault run of the same CI run), so model_code fails. The calibration bench (tests/logic/calbench.sv, 61 cases in tests/cases/calbench.txt) runs brr_cal against the model with planted load and comparator offsets across the whole DAC range and past both ends, rail dips in every phase of the search, resets in the middle of a round, a decision stuck high and stuck low, slow and fast ramps, and trim codes 0 and 63. Each case computes its own expected code from the model's equation.

The model's start-up is one time constant through the 10% and 90% crossings of VREF. The transistors' VREF overshoots after the hand-over and rings for some tens of microseconds, which the model leaves out. The controller's 40-cycle wait covers that ring.

## What calibration removes

Over the 40 seeds of mismatch_yield (slow corner, 2.97 V, extracted core) the search takes the sigma of VREF_A - VREF_B from 3.36 to 0.35 mV at 0 C and from 3.38 to 0.44 mV at 110 C. It cuts the load pair's part by a factor of 8 to 10, as it should. VREF itself moves much less. Its sigma is 7.38 mV before and 7.12 mV after calibration at 0 C, and 10.18 and 9.98 mV after at 110 C, because the load pair is a small part of the spread. By source (spread_budget, schematic, 40 seeds at slow) the bipolar pair Q1/Q2 gives 4.9 mV at 0 C and 6.8 mV at 110 C, Q4 and Q5 1.4 and 2.0 mV, the resistor ratios 1.4 and 2.0 mV, and the load pair 1.5 mV before calibration and 0.2 mV after. In variance, calibration removes 6.9% of VREF's spread at 0 C and 3.9% at 110 C.

The search keeps a bit while VREF_A is above VREF_B, so it ends on the last code with VREF_A - VREF_B at or above zero. After calibration the difference therefore lies between 0 and one step (1.2 mV), and VREF sits on average half a step of VREF_A (about 0.3 mV) away from the ideal null. doc/plots/vref_calibration.png shows both, seed by seed.

## Noise

These are estimates from ngspice's .noise at the operating point of the psrr bench (trim 32, DAC code 16, both holds tracking, 10 pF, extracted core), from `make noise` (benches/blocks/noise.sp) on the circuit of commit 9b59090. ngspice has no periodic noise analysis, and the switched parts of the calibration are idle after ready, so the figures hold for normal operation.

| figure | typical | slow | fast |
|---|---|---|---|
| density at 10 Hz (nV/sqrt(Hz)) | 3896 | 3749 | 4622 |
| density at 1 kHz (nV/sqrt(Hz)) | 579 | 577 | 634 |
| 0.1 to 10 Hz (uV rms) | 31.5 | 30.3 | 37.4 |

Below 10 Hz nearly all of the noise is flicker noise of the load pair MP7 and MP8, 98.6 to 98.7% of the power at every corner, and the rppd resistors give 1.1 to 1.3%. The resistors do make noise in these runs: one 1u x 20u strip carrying 10 uA alone (benches/blocks/noise_rppd.sp) gives 9.30 nV/sqrt(Hz) at 100 kHz at typical against 9.29 nV/sqrt(Hz) from 4kTR, within 0.2% at every corner, with 1/f noise on top at low frequency.

## Layout

The drawn core (brr_core) measures about 266 x 257 um, 68,524 um2 as signoff measures it. In the CI run of commit aac960b it has no error in the kit's KLayout DRC deck and matches its schematic in netgen LVS. Q1 and Q2 form a 3x3 common centroid of 64-instance cells inside a ring of dummies, the load pair and MP6 are interdigitated between end dummies, and the resistors are 1u x 20u rppd unit strips with dummy strips at the ends of each array (doc/plots/core_layout.png).

The controller goes through the kit's stock OpenROAD flow for ihp-sg13g2 (flow/run.sh), with the flow repairing at the slow and fast Liberty corners together and each corner then timed alone with a 5% derate. In the CI run above it has 179 standard cells (30 flip-flops, 2,830 um2) on a 110.4 x 109.6 um die and routes with no violation (doc/plots/brr_cal_routed.png). The least setup slack is 299.9 ns, set by the 200 ns input budget against the falling-edge flip-flop of decision, and the least hold slack is 0.125 ns, on the second stage of the bias_ok synchroniser at the fast corner.

## Not met

Every binding row is met. Two stretch rows are missed and printed, and gate nothing:
- error_3sigma, 1.95% against 0.6% at slow and 110 C. The figure is the mean error plus three sigma, and the mean alone is +0.68%, the slow corner's own shift of VREF, so even a part with no mismatch would miss 0.6% there. The sigma of 0.42% comes from the bipolar pair Q1/Q2, which the calibration does not touch.
- psrr_10hz_stretch, 64.3 dB against 72 dB at fast and 2.97 V (67.0 dB at typical, 67.5 dB at slow). At 10 Hz the rejection is 4 to 7 dB lower at 2.97 V than at the corner's own rail (71.2 dB at typical and 3.3 V, and at fast and 3.63 V), where the current amplifier's output PMOS has the least headroom.

mismatch_yield is met with 39 of 40 seeds at 110 C, the least margin of any binding row (one seed). model_code sits on its limit at one typical seed, for the reason given under Model.

## Plots

Each plot is drawn by a script in scripts/ from runs that `make plots` repeats (extracted core, the other blocks on their schematics, circuit of commit 9b59090).

| plot | file |
|---|---|
| start-up and calibration at typical, 3.3 V, 27 C | doc/plots/startup_typical.png |
| VREF against temperature after calibration at the three corners, 3.3 V | doc/plots/vref_temperature.png |
| PSRR from 10 Hz to 10 MHz into 10 pF at the three corners | doc/plots/psrr.png |
| VREF and VREF_A - VREF_B before and after calibration over 40 seeds, slow, 2.97 V | doc/plots/vref_calibration.png |
| layout of brr_core | doc/plots/core_layout.png |
| routed brr_cal | doc/plots/brr_cal_routed.png |
