# broadrailref datasheet

broadrailref is a self-biased bandgap voltage reference for the 3.3 V rail of a power-management island on IHP SG13G2. It gives VREF near 2.36 V into 10 pF for the chip's LDOs and brown-out monitors, rejects the rail by more than 60 dB at 10 Hz, and draws about 16 uA. Each time the rail comes up, an on-chip controller nulls the offset of the amplifier's load pair and then raises ready.

The core hangs from VREF itself, and a current amplifier of gain K = 5.8 feeds VREF from the rail, so the rail sees only the output resistance of one long PMOS mirror. VREF is 2.3 VBE (Q4 and a VBE multiplier on Q5) plus a PTAT gain near 16.8 times the voltage across R1, which the amplifier's 8:1 bipolar pair holds at VT ln 8. The amplifier's PMOS load pair can be swapped. A successive-approximation controller compares VREF in both positions on two hold caps and sets a 5-bit offset DAC in the load pair until they agree.

The figures below come from the clean-clone CI run of commit f62515b (extracted core, the other blocks on their schematics), except the noise, an estimate from .noise described under Noise.

| figure | typical | worst over the corners |
|---|---|---|
| VREF after ready (V) | 2.3572 | within -0.60% and +0.53% of 2.3572 V |
| temperature coefficient, box, 0 to 110 C (ppm/C) | 14.8 | 27.2 |
| PSRR at 10 Hz, 2.97 V / at 1 MHz (dB) | 66.9 / 48.5 | 64.2 / 46.6 |
| line regulation, 2.97 to 3.63 V (mV) | 0.19 | 0.28 |
| ready after a 10 us ramp to 2.97 V (us) | 190.3 | 193.4 |
| VREF over its final value at power-up, 10 us ramp to the corner's rail or to 2.97 V (%) | 1.2 | 3.7 |
| rail current after ready (uA) | 16.5 | |
| parts within 1.45% of nominal after calibration, 40 seeds | | 40 of 40 (slow, 0 and 110 C) |
| output noise, 0.1 to 10 Hz, estimate from .noise (uV rms) | 31.5 | 37.4 |
| area of the drawn core (um2) | 68,524 | |

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| vdd | 3.3 V | supply | rail, 2.97 to 3.63 V |
| vss | | supply | ground |
| vdd_logic | 1.2 V | supply | supply of the controller and the low side of the level shifters, up before the rail rises and while it is on |
| vref | analog | out | reference output, for the LDO inputs, 10 pF at most and no bypass capacitor |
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
| load on vref (pF) | | 10 | 10 |
| clock (MHz) | 1 | 1 | 1.25 |
| rail ramp at power-up | 10 us | | 1 ms |

Stability is shown into 10 pF only. More capacitance on vref lowers the local loop's phase margin, so vref takes no bypass capacitor.

vdd_logic must be within its range before the rail rises and stay there while the rail is on. Without it the level shifters hold no state, VREF is not regulated and runs close to the rail, and ready is low.

The calibration has been run with the controller's clock at 1 MHz in every whole-circuit run, and at 1.25 MHz with the planted offsets of offset_null at typical (row offset_null_fast_clock). ready comes 158 cycles after bias_ok is synchronised, so a clock much below 1 MHz would miss the 200 us start-up at the slow corner. No other clock has been run.

The corners used throughout are typical (tt, typical passives and bipolars, 3.3 V, 27 C), slow (ss, wcs passives and bipolars, 2.97 V, 0 C) and fast (ff, bcs passives and bipolars, 3.63 V, 110 C). Rows that name other temperatures or rails are run there as well.

## Calibration sequence

After rst_n is released, brr_cal holds ready low, swap low, both holds tracking and the DAC at 16. bias_ok rises once the start-up has handed over to the self-biased loop and the rail is 0.3 V above VREF. It passes two flip-flops, and the controller then waits 40 cycles, because VREF comes back from a few percent over its final value at the hand-over and then follows the fade of the start-up's injector for about 30 us. Each of the five rounds then decides one DAC bit from the MSB. The round tracks VREF with load A as the diode, opens hold A, swaps, tracks with load B, opens hold B and strobes the comparator. The bit is kept when VREF in position A is above VREF in position B. After the LSB the final code is held with swap low for 8 cycles and ready rises.

With a 10 us ramp to 3.63 V at 0 C, VREF goes far past 5% over its final value during the controller's wait, before the first round, so the overshoot rows do not hold there (12.8% at typical, peaking 23 us after bias_ok, in `make tran CORNER=typical VDD=3.63 TEMP=0` on the circuit of commit ccb0f76 with the extracted core).

The times in the table come from two runs at typical, 3.3 V and 27 C, both in the CI run above: bias_ok from the start-up runs of bench model (8 seeds, controls static), and ready from the whole-circuit start-up of bench startup (brr_cal in d_cosim, extracted core). The times between are counted back from ready in cycles. At 2.97 V and the ends of the temperature range ready comes between 183.3 and 193.4 us (row startup).

| step | cycles | end at typical, 10 us ramp to 3.3 V, 27 C (us) |
|---|---|---|
| ramp, start-up until bias_ok | | 15.5 to 17.6 |
| synchroniser and wait | 42 | 58.4 |
| five rounds of 22 (9 tracking A, 9 tracking B, then the strobe and the decision) | 110 | 168.4 |
| final code held | 8 | 176.4 |
| ready | 158 after bias_ok is synchronised | 176.4 |

A fall of bias_ok at any time, such as a dip of the rail, returns the controller to its wait with ready low, so every rise of the rail recalibrates. When the rail falls to 0 V, ready falls at most 2.77 us after VREF leaves its band (railoff_ready_delay). When it comes back, VREF goes at most 3.2% past its final value (railoff_overshoot).

One DAC code moves 0.065% of the sense current from one load to the other. That is a step of 1.24 mV in VREF_A - VREF_B at typical and 0.36 sigma of the load pair, and the 31 codes span 11 sigma of the pair each way. The comparator stores its preamplifier's offset while both holds track position A. Its offset sigma is 0.049 mV over 40 seeds at typical, and its budget of offset, noise, kickback and settling is 0.21 mV at typical and at fast, against a quarter step of 0.31 and 0.35 mV (doc/block_results.md; the settling term is from cal_settle on the extracted core, the others from the schematic).

An offset beyond the DAC's range ends the search at code 31 or 0, and ready rises as usual with nothing at the pins to show it. VREF then keeps the part of the offset that the DAC cannot take. In the runs of the design review with offsets past both ends (finding 28 in doc/design_review.rst), VREF ended 0.16% high at one end and 0.19% low at the other. The 31 codes span 11 sigma of the load pair each way, so this takes an offset far outside the kit's mismatch, such as a defect. A status output of brr_cal, high with ready when the search ends at 0 or 31, comes with the controller's next revision.

## Performance

Every figure in this table was printed by `signoff run` in the clean-clone CI run of commit f62515b, with brr_core from its extracted layout and the other blocks on their schematics, unless the source column says otherwise. Worst is the figure nearest its limit over all corners and temperatures of the row, and the margin is its distance from the limit. Rows marked stretch gate nothing.

| row | condition | limit | typical | slow | fast | margin | source |
|---|---|---|---|---|---|---|---|
| mismatch_yield | share of 40 seeds within 1.45% after calibration, slow, 2.97 V, 0 and 110 C | at least 0.95 | | 1.000 at 0 C and at 110 C | | 0.05 (two seeds) | extracted |
| tempco | box method, 0 to 110 C, 3.3 V (ppm/C) | at most 60 | 14.8 | 13.0 | 27.2 | 32.8 | extracted |
| psrr_10hz | 2.97 V, 10 pF (dB) | at least 60 | 66.9 | 67.5 | 64.2 | 4.2 | extracted |
| psrr_1mhz | corner's rail, 10 pF (dB) | at least 25 | 48.5 | 52.6 | 46.6 | 21.6 | extracted |
| line_regulation | VREF span over 2.97 to 3.63 V (mV) | at most 2 | 0.19 | 0.17 | 0.28 | 1.72 | extracted |
| startup | 10 us ramp to 2.97 V, worst of 0 and 110 C, to ready and VREF within 0.5% (us) | at most 200 | 190.3 | 193.4 | 187.4 | 6.6 | extracted, brr_cal in d_cosim |
| supply_current | rail current after ready, 3.3 V, 27 C (uA) | at most 40 | 16.48 | | | 23.5 | extracted |
| error_3sigma, stretch | mean plus 3 sigma of the error after calibration, same seeds as mismatch_yield (%) | within 0.6 | | 1.65 at 110 C | | missed by 1.05 | extracted |
| psrr_10hz_stretch, stretch | as psrr_10hz (dB) | at least 72 | 66.9 | 67.5 | 64.2 | missed by 7.8 | extracted |
| nominal | VREF after the DC search against 2.3572 V (%) | within 0.05 | +0.001 | | | 0.049 | extracted |
| main_typical | VREF after ready, whole circuit (V) | 2.3 to 2.6 | 2.3572 | | | 0.057 | extracted, brr_cal in d_cosim |
| main_corners | VREF after ready against 2.3572 V (%) | within 1.45 | +0.001 | +0.529 | -0.603 | 0.85 | extracted, brr_cal in d_cosim |
| npn_vce | largest VCE of any npn13G2 (V) | at most 1.5 | 1.00 | 1.06 | 0.90 | 0.44 | extracted |
| stability_local | phase margin of the local loop into 10 pF, holds open (deg) | at least 45 | 68.7 | 72.6 | 65.0 | 20.0 | extracted |
| stability_global | peak gain of the global loop (dB) | at most -6 | -10.7 | -10.0 | -11.2 | 4.0 | extracted |
| slow_ramp_start | 1 ms ramp to 2.97 V, worst of 0 and 110 C, VREF against 2.3572 V (%) | within 1.45 | -0.13 | +0.64 | -0.62 | 0.81 | extracted |
| model_code | model's code against the transistors' search, 8 seeds (steps) | at most 1 | 1 | 0 | 0 | 0 | model against extracted |
| model_vref | model's VREF at the transistors' code, worst of 8 seeds (mV) | at most 3 | 0.016 | 0.015 | 0.021 | 2.98 | model against extracted |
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
| swap_residual | sigma of VREF_A - VREF_B after calibration, 40 seeds, 0 / 110 C (mV) | at most 1.68 | | 0.36 / 0.40 | | extracted |
| offset_null | whole-circuit code against the DC search, five planted load offsets (steps) | at most 1 | 1 | | | extracted, brr_cal in d_cosim |
| offset_null_fast_clock | the same with brr_cal's clock at 1.25 MHz (steps) | at most 1 | 1 | | | extracted, brr_cal in d_cosim |
| overshoot | VREF over its final value, 10 us ramp to the corner's rail (%) | at most 5 | 1.20 | 2.68 | 3.06 | extracted, brr_cal in d_cosim |
| overshoot_low_rail | the same to 2.97 V, worst of 0 and 110 C (%) | at most 5 | 3.53 | 3.67 | 3.42 | extracted, brr_cal in d_cosim |
| railoff_overshoot | the same on the second ramp, after 100 us at 0 V, against VREF 2 us after the second ready (%) | at most 5 | 2.08 | 2.69 | 3.17 | extracted, brr_cal in d_cosim |
| railoff_ready_delay | VREF out of its band to ready low, rail falling to 0 V (us) | at most 5 | 2.77 | 2.57 | 2.23 | extracted, brr_cal in d_cosim |
| railoff_ready_low | samples with ready high while the rail is down | 0 | 0 | 0 | 0 | extracted, brr_cal in d_cosim |
| railoff_code | code of the second calibration against the first (steps) | at most 1 | 0 | 0 | 0 | extracted, brr_cal in d_cosim |
| model_dac_line | largest gap between the model's DAC, one step a code through codes 0, 16 and 31, and the transistors' VREF_A - VREF_B over the 32 codes, no mismatch (steps) | at most 0.5 | 0.010 | 0.011 | 0.008 | model against extracted |
| dip_overshoot | VREF over its value before a dip of the rail to 2.0 V for 20 us with 2 us edges, controls as brr_cal sets them when bias_ok falls (%) | at most 5 | 5.82, missed | 3.53 | 9.20, missed | extracted, pending |
| error_mean, stretch | mean error after calibration, seeds of mismatch_yield, 0 / 110 C (%) | within 0.46 | | +0.50 / +0.63, missed | | extracted |
| error_sigma, stretch | sigma of the same, 0 / 110 C (%) | at most 0.33 | | 0.24 / 0.34, missed | | extracted |
| core_vref | VREF of the reference at its operating point (V) | 2.3 to 2.6 | 2.3566 | 2.3691 | 2.3423 | extracted, signoff/core.toml |

The DC and AC benches (tempco, psrr, line, stability, headroom and gain) run the offset search and then take their figures in the state brr_cal leaves after ready: the final code, swap low and both holds open. A DC solution cannot hold the charge of the open hold nodes and latch gates, so each is kept at the level it holds through 10 Gohm, which is shorted while the holds track and lies below 10 Hz in the ac sweeps (doc/notes/bench-after-ready-state.md). Without the 4.4 pF that the tracking holds add to vref, psrr_1mhz is about 5 dB lower and the local loop has 6 to 9 degrees more margin than with both holds tracking. The psrr bench also prints the worst rejection from 1 Hz to 10 MHz, 27.5 to 28.4 dB at 80 to 110 kHz, near the local loop's crossover.

The startup bench prints the largest dip of VREF in the 4 us after each swap edge, the code change at the end of a round included. It is 12.9 mV at typical, 7.3 mV at slow and 0 C, 13.5 mV at slow and 110 C, 30.8 mV at fast, 3.63 V and 110 C, and 25.5 mV at fast, 2.97 V and 110 C, and the swap from load A to load B gives the largest at typical and at fast. It also prints VREF's slope over the last microsecond before each hold opens. The worst is 0.89 mV/us (slow, 2.97 V, 110 C, hold B of round 2), and in round 1, right after the wait, it is at most 0.55 mV/us. At the end of the wait VREF is within 0.04 to 6.5 mV of its settled value (block bench top_ramp, doc/notes/cal-fast-clock-margin.md).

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
| LINE_SLOPE | VREF at 2.97, 3.3 and 3.63 V at the run's temperature, at the end of the search sweep |
| CMP_OFFSET, CMP_DELAY_NS | brr_comparator alone in one brr_cal round, offset by bisection to 16 uV, with rshunt raised to 1e14 (doc/notes/model-comparator-round.md) |
| VDD_RELEASE, TAU_START_NS, T_BIAS_OK_NS | a 10 us ramp of the reference with the controls static, to 2 us after bias_ok, its crossings taken against VREF at code 16 from the fit run |

It then runs brr_cal with the fitted model in Icarus through a rail ramp and the whole search, and compares the final code with the transistors' own DC search at the same seed, which visits all 32 codes in both positions. The model's DAC is one step a code, fitted from three codes, so the comparison checks that the DAC is binary and linear. The chain's gains come out as effective values near 2.19 and 18.3. Node voltages at one temperature give 2.31 and 16.9, but that pair misses VREF at 110 C by about 15 mV (doc/notes/model-chain-gains.md).

The model's figures come from the same CI run (bench model, 8 seeds a corner). The transistors' codes spread over 16 to 23 at typical, 16 to 24 at slow and 16 to 22 at fast. The model found the same code on 23 of the 24 seeds. On the other (typical, seed 8) VREF_A - VREF_B is +1.19 mV at code 16, so one step further it lies within about 0.05 mV of zero. The comparator's offset of -55 uV at that seed keeps code 17 in the model, where the DC search, which has no comparator, stops at 16. These seeds draw differently from the runs before the start-up's floor and hysteresis were added, because ngspice draws mismatch in netlist order and the start-up now holds more devices ahead of the core.

| corner | seeds | transistors' codes | code error (steps) | worst VREF error at that code (mV) | ready in the model (us) |
|---|---|---|---|---|---|
| typical | 8 | 16 to 23 | 0 on 7 seeds, 1 on one | 0.016 | 177.5 to 179.5 |
| slow | 8 | 16 to 24 | 0 | 0.015 | 188.5 to 189.5 |
| fast | 8 | 16 to 22 | 0 | 0.021 | 175.5 to 177.5 |

The ready times are the model's, at the corner's own rail. A planted fault (tests/faults/dac_msb_fingers.patch), in which the DAC's MSB finger has half its gate fingers, makes the DAC non-binary. The model's DAC line then misses the transistors' VREF_A - VREF_B by 6.97 steps at every corner, so model_dac_line fails (the fault run of the same CI run), where the clean DAC stays within 0.011 steps of it. The calibration bench (tests/logic/calbench.sv, 61 cases in tests/cases/calbench.txt) runs brr_cal against the model with planted load and comparator offsets across the whole DAC range and past both ends, rail dips in every phase of the search, resets in the middle of a round, a decision stuck high and stuck low, slow and fast ramps, and trim codes 0 and 63. Each case computes its own expected code from the model's equation.

The model's start-up is one time constant through the 10% and 90% crossings of VREF. The transistors' VREF goes a few percent past its final value at the hand-over and then follows the injector's fade for about 30 us, which the model leaves out. The controller's 40-cycle wait covers both.

## What calibration removes

Over the 40 seeds of mismatch_yield (slow corner, 2.97 V, extracted core, CI run of e00d459) the search takes the sigma of VREF_A - VREF_B from 4.80 to 0.36 mV at 0 C and from 4.99 to 0.40 mV at 110 C. It cuts the load pair's part by a factor of 12 to 13. VREF itself moves much less. Its sigma is 6.07 mV before and 5.69 mV after calibration at 0 C, and 8.28 and 7.99 mV at 110 C, because the load pair is a small part of the spread. By source (spread_budget, schematic, 40 seeds at slow) the bipolar pair Q1/Q2 gives 4.9 mV at 0 C and 6.8 mV at 110 C, Q4 and Q5 1.4 and 2.0 mV, the resistor ratios 1.4 and 2.0 mV, and the load pair 1.5 mV before calibration and 0.2 mV after. In variance, calibration removes 12% of VREF's spread at 0 C and 7% at 110 C in this draw.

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

The drawn core (brr_core) measures about 266 x 257 um, 68,524 um2 as signoff measures it. In the CI run of commit e00d459 it has no error in the kit's KLayout DRC deck and matches its schematic in netgen LVS. Q1 and Q2 form a 3x3 common centroid of 64-instance cells inside a ring of dummies, the load pair and MP6 are interdigitated between end dummies, and the resistors are 1u x 20u rppd unit strips with dummy strips at the ends of each array (doc/plots/core_layout.png).

Magic's full DRC rules report 1715 error boxes on the core. Every one lies inside a kit cell and is an error of that cell checked alone: 928 CntB.h1 and 779 LU.d in the npn13G2 cells from sg13g2_pr.gds, and 4 Slt.c and 4 MIM.e in the MIM generator's cell. The kit's KLayout deck exempts the npn's substrate ring from LU.d and its ContBar from CntB.h1, and does not flag a top plate over its own cap, so these gate nothing. The core's own drawing has no Magic error, and `make layout` fails on any (doc/notes/layout-magic-drc-by-place.md).

The controller goes through the kit's stock OpenROAD flow for ihp-sg13g2 (flow/run.sh), with the flow repairing at the slow and fast Liberty corners together and each corner then timed alone with a 5% derate. In the CI run above it has 179 standard cells (30 flip-flops, 2,830 um2) on a 110.4 x 109.6 um die and routes with no violation (doc/plots/brr_cal_routed.png). The least setup slack is 299.9 ns, set by the 200 ns input budget against the falling-edge flip-flop of decision, and the least hold slack is 0.125 ns, on the second stage of the bias_ok synchroniser at the fast corner.

## Not met

Every binding row is met. dip_overshoot, a row of the design's own, is missed at typical and fast and stands in signoff/pending. When the rail comes back from 20 us at 2.0 V the start-up's injector is fully on with 1.75 V across it, and it carries VREF up with the rail's 2 us edge before the amplifier can lift x. A weaker injector brings the fast corner to 4.4% but delays bias_ok at power-up past the startup row at slow and 110 C (doc/notes/startup-dip-return.md). ready is low throughout the dip and its return, so brr_cal calibrates again afterwards, but an LDO fed by VREF would follow the overshoot.

Four stretch rows are missed and printed, and gate nothing:
- error_3sigma, 1.65% against 0.6% at slow and 110 C. The figure is the mean error plus three sigma, and the mean alone is +0.63%, the slow corner's own shift of VREF, so even a part with no mismatch would miss 0.6% there. The sigma of 0.34% comes from the bipolar pair Q1/Q2, which the calibration does not touch.
- error_mean and error_sigma are the two parts of that figure, +0.63% and 0.34% at 110 C against aims of 0.46% and 0.33%. Together they would leave three sigma between the mean and the band edge. The leakage balance and the 27 C trim of the temperature work are what move them.
- psrr_10hz_stretch, 64.2 dB against 72 dB at fast and 2.97 V (66.9 dB at typical, 67.5 dB at slow). At 10 Hz the rejection is 4 to 7 dB lower at 2.97 V than at the corner's own rail (71.1 dB at typical and 3.3 V, 71.2 dB at fast and 3.63 V), where the current amplifier's output PMOS has the least headroom.

mismatch_yield is met with 40 of 40 seeds at 0 and 110 C in this draw (worst +1.14% at 110 C, mean +0.63%, sigma 0.34%). The band edge at +1.45% lies 2.4 sigma above the mean at 110 C. startup has the least margin of the whole-circuit rows, 6.6 us at slow and 110 C. model_code sits on its limit at one typical seed, for the reason given under Model.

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
