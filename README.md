# broadrailref

broadrailref is a self-biased bandgap voltage reference for the 3.3 V rail (2.97 to 3.63 V, 0 to 110 C) on IHP SG13G2. It gives VREF near 2.36 V to the chip's LDOs and brown-out monitors, and at every rise of the rail it nulls the offset of its amplifier's load pair before it raises ready.

The reference core does not hang from the rail. A current amplifier of gain K feeds VREF from the rail, and the core and its offset amplifier are powered from VREF itself, so the rail only sees the output resistance of one long PMOS mirror. K is 5.7 by design. A shunt NMOS (MX), driven by the amplifier, sinks whatever the core does not use. The amplifier has a bipolar input pair with an 8:1 area ratio, so it balances when VT ln 8 lies across R1, and the chain gives

    VREF = (2 + Ra/Rb) VBE + (1 + (R2 + Rlow + Rtrim)/R1) VT ln 8

with Q5 as a VBE multiplier, which puts the zero-TC point near 2.4 V. At power-up a successive-approximation controller (rtl/brr_cal.sv) swaps the amplifier's PMOS load pair, holds VREF of both positions on matched caps, and sets a 5-bit offset DAC until an auto-zeroed comparator sees them equal. The figures below are from transistor-level runs, with the core drawn and extracted. The datasheet is doc/datasheet.md.

```
 vdd ──┬────────────────┬─────────────────────────┐
       │                │                         │
   start-up        current amplifier         comparator ◄── track_a, track_b, strobe
  (on until MX      (sg13_hv mirrors)        two hold caps ──► decision
   conducts) ──► bias_ok   │ K·Is                  │
       └────────────────┴────────── vref ──────────┴──► output (10 pF)
                                    │
            ┌────────── offset amplifier + bandgap core ──────────┐
            │ load pair A/B ◄─ swap         offset DAC ◄─ dac[4:0] │
            │ Q1 (512) / Q2 (64), Q3 tail, Q4, Q5 + Ra/Rb          │
            │ MX with source diode, Miller cap from x to vref      │
            │ R1, R2, Rlow, Rtrim ◄─ trim[5:0]                     │
            └──────────── sense Is ─► current amplifier ───────────┘
 vdd_logic ── level shifters ◄──► calibration controller (1 MHz)
```

## Results

Every figure below was printed by the clean-clone CI run of commit f62515b (`bash .ci/run`, which runs `signoff run` on signoff/core.toml and signoff/broadrailref.toml), with brr_core from its extracted layout and the other blocks on their schematics. The model rows compare the real-number model with those transistors, and the logic and flow rows come from Icarus and OpenROAD. The limits are the specification's, held in signoff/broadrailref.limits.toml. current_amp_gain, swap_residual, model_dac_line, offset_null, offset_null_fast_clock, the overshoot rows, the railoff rows, dip_overshoot, error_mean and error_sigma are the design's own, in signoff/broadrailref.toml, and core_vref is in signoff/core.toml. Where a row is taken at two temperatures, the worst value is given. doc/datasheet.md has each row's conditions and margin, the model's agreement seed by seed, what the calibration removes, the output noise and the plots.

| row | limit | typical | slow | fast |
|---|---|---|---|---|
| main_typical, VREF after ready (V) | 2.3 to 2.6 | 2.3572 | | |
| main_corners, VREF after ready against nominal (%) | within 1.45 | +0.001 | +0.529 | -0.603 |
| startup, 10 us ramp to 2.97 V, 0 and 110 C (us) | at most 200 | 190.3 | 193.4 | 187.4 |
| supply_current after ready (uA) | at most 40 | 16.48 | | |
| nominal, VREF after the DC search against 2.3572 V (%) | within 0.05 | +0.001 | | |
| mismatch_yield, 40 seeds at 2.97 V, share within 1.45% | at least 0.95 | | 1.000 at 0 C and at 110 C | |
| error_3sigma, same seeds, stretch (%) | within 0.6 | | 1.65 at 110 C, missed | |
| tempco, box, 0 to 110 C at 3.3 V (ppm/C) | at most 60 | 14.8 | 13.0 | 27.2 |
| psrr_10hz at 2.97 V (dB) | at least 60 | 66.9 | 67.5 | 64.2 |
| psrr_10hz_stretch (dB) | at least 72 | 66.9 | 67.5 | 64.2, missed |
| psrr_1mhz (dB) | at least 25 | 48.5 | 52.6 | 46.6 |
| line_regulation, 2.97 to 3.63 V (mV) | at most 2 | 0.19 | 0.17 | 0.28 |
| npn_vce, largest VCE (V) | at most 1.5 | 1.00 | 1.06 | 0.90 |
| stability_local, phase margin (deg) | at least 45 | 68.7 | 72.6 | 65.0 |
| stability_global, peak loop gain (dB) | at most -6 | -10.7 | -10.0 | -11.2 |
| slow_ramp_start, 1 ms ramp to 2.97 V, 0 and 110 C (%) | within 1.45 | -0.13 | +0.64 | -0.62 |
| model_code, 8 seeds a corner (steps) | at most 1 | 1 | 0 | 0 |
| model_vref, 8 seeds a corner (mV) | at most 3 | 0.016 | 0.015 | 0.021 |
| logic_bench, failed cases | 0 | 0 | | |
| logic_cases | at least 40 | 61 | | |
| reset_test, unknown outputs after reset | 0 | 0 | | |
| flow_setup_slack, slow and fast, 5% derate (ns) | at least 0 | 299.9 | | |
| flow_hold_slack, slow and fast, 5% derate (ns) | at least 0 | 0.125 | | |
| flow_route_violations | 0 | 0 | | |
| current_amp_gain, K | 5 to 6 | 5.78 | 5.77 | 5.79 |
| swap_residual, sigma of VREF_A - VREF_B after calibration, 40 seeds (mV) | at most 1.68 | | 0.36 at 0 C, 0.40 at 110 C | |
| offset_null, five planted offsets, transient against DC code (steps) | at most 1 | 1 | | |
| offset_null_fast_clock, the same with a 1.25 MHz clock (steps) | at most 1 | 1 | | |
| overshoot, VREF over its final value, 10 us ramp to the corner's rail (%) | at most 5 | 1.20 | 2.68 | 3.06 |
| overshoot_low_rail, the same to 2.97 V, 0 and 110 C (%) | at most 5 | 3.53 | 3.67 | 3.42 |
| railoff_overshoot, the same on the second ramp of the railoff bench (%) | at most 5 | 2.08 | 2.69 | 3.17 |
| railoff_ready_delay, VREF out of band to ready low (us) | at most 5 | 2.77 | 2.57 | 2.23 |
| railoff_ready_low, samples with ready high while the rail is down | 0 | 0 | 0 | 0 |
| railoff_code, second calibration against the first (steps) | at most 1 | 0 | 0 | 0 |
| model_dac_line, the model's DAC line against the transistors' VREF_A - VREF_B over 32 codes (steps) | at most 0.5 | 0.010 | 0.011 | 0.008 |
| dip_overshoot, VREF over its value before a dip to 2.0 V for 20 us (%) | at most 5 | 5.82, missed | 3.53 | 9.20, missed |
| error_mean, stretch, mean error of the seeds of mismatch_yield (%) | within 0.46 | | +0.50 at 0 C, +0.63 at 110 C, missed | |
| error_sigma, stretch, sigma of the same (%) | at most 0.33 | | 0.24 at 0 C, 0.34 at 110 C, missed | |
| core_vref, VREF at the operating point, signoff/core.toml (V) | 2.3 to 2.6 | 2.3566 | 2.3691 | 2.3423 |

signoff/core.toml ended SIGNOFF PASS, with zero DRC errors and an LVS match. signoff/broadrailref.toml ended SIGNOFF OPEN: every row is met but dip_overshoot, which stands in signoff/pending, and all three of its planted faults are caught. VREF overshoots on the return from a dip of the rail because the start-up's injector comes back at full strength, and four changes to it were run without a fix that keeps the start-up row (doc/notes/startup-dip-return.md). The stretch rows error_3sigma, psrr_10hz_stretch, error_mean and error_sigma are missed and printed, and gate nothing (doc/datasheet.md says why).

The startup bench also prints the largest dip of VREF in the 4 us after each swap edge: 12.9 mV at typical, 7.3 mV at slow and 0 C, 13.5 mV at slow and 110 C, 30.8 mV at fast, 3.63 V, 110 C and 25.5 mV at fast, 2.97 V, 110 C. The swap from load A to load B gives the largest at typical and at fast.

### Cost of CI

The clean-clone CI run of f62515b took 161.4 CPU-minutes (160 min 3 s user, 1 min 22 s sys) and 26 min 15 s on 8 cores. That of a6df8ca, run on the same machine the same way with nothing else running, took 205.3 CPU-minutes and 36 min 48 s, so the new run costs 78.6% of it, against the 60% that the budget asks. A second clean-clone run of 3ec47dc, whose benches and circuit are those of f62515b, printed the same figures and took 182.2 CPU-minutes and 29 min 5 s (88.8%), so repeated runs on this machine differ by about a tenth, and a6df8ca was measured once. The model's MSB-finger fault is now caught by model_dac_line, three short DC runs, where it reran the 24 seeds of model_code (the fault phase took 33 s in place of 617 s). The transients end once their figures are taken, the DC benches run on KLU, and the model's fit run starts two analyses a seed in place of three. Every figure keeps its value within its printed precision except railoff_overshoot, whose final value is now taken 2 us after the second ready, where VREF still sits 0.4 mV above its value 30 us later. Two things still cost most of the rest. The first point of every DC search at slow falls back to gmin stepping, from the kit's npn13G2 model, which no nodeset reaches (doc/notes/sim-dc-first-point-gmin.md). A digital clock that would lift the whole-circuit transients' 100 ns step limit breaks the Icarus co-simulation (doc/notes/bench-digital-clock.md).

## Blocks

| block | file | contents |
|---|---|---|
| start-up | netlist/brr_startup.spice | bleeder, injector into vref, replica of MX that ends injection and drives bias_ok, a floor on x while starting |
| current amplifier | netlist/brr_current_amp.spice | NMOS sense mirror and long PMOS output mirror into vref |
| core | netlist/brr_core.spice | Q1 to Q5, load pair with swap switches, MX with its source diode, Miller cap, R1, R2, Rlow, Rtrim with its switches |
| offset DAC | netlist/brr_offset_dac.spice | five binary PMOS fingers on the load gate, each steered to load A or B |
| comparator | netlist/brr_comparator.spice | two MIM hold caps with PMOS track switches and dummies, a preamplifier whose offset is stored on coupling caps while both holds track A, StrongARM and latch |
| level shifters | netlist/brr_level_up.spice, netlist/brr_level_down.spice | 1.2 V to 3.3 V and back, no static current |
| reference | netlist/brr_reference.spice | the five analog blocks and the six trim up-shifters, with the calibration controls on the 3.3 V side |
| top level | netlist/brr_top.spice | brr_reference with the 9 calibration up-shifters and 2 down-shifters |
| controller | rtl/brr_cal.sv | successive-approximation search, d_cosim wrapper in rtl/brr_cal_cosim.sv |
| model | rtl/brr_model.sv | real-number model of the reference with the pins that brr_cal drives, fitted by bench model |

The bipolar instance lists in brr_core.spice are written by scripts/gen_core_arrays.py. Every npn13G2 is its own instance, because the kit draws its mismatch once per instance.

brr_core is drawn by layout/brr_core.tcl in Magic from the kit's device generators and the kit's npn13G2 cell. Q1 and Q2 form a 3x3 common centroid of 64-instance cells with Q2 in the centre, inside a ring of dummies. The load pair is interdigitated with MP6 between end dummies, and the resistors are 1u/20u rppd unit strips with dummy strips at the ends of each array. The core measures about 266 x 257 um (68,524 um2 as signoff measures it), passes the kit's KLayout DRC deck with no error and matches its schematic in netgen LVS (`make layout lvs pex` in the CI run of commit e00d459). The plot in doc/plots/core_layout.png is drawn by `make plots-layout`. Magic's full DRC rules report 1715 error boxes on the core, every one inside the kit's npn13G2 cells (928 CntB.h1, 779 LU.d) or the MIM generator's cell (4 Slt.c, 4 MIM.e), and each is an error of that cell checked alone. The kit's KLayout deck, which is the sign-off check, exempts the npn's ring and ContBar and the MIM plate from these rules, so Magic's kit-cell errors gate nothing. The core's own drawing has no Magic error, and `make layout` fails on any (doc/notes/layout-magic-drc-by-place.md).

## Ports

| port | domain | direction | meaning |
|---|---|---|---|
| vdd, vss | 3.3 V | supply | rail and ground |
| vdd_logic | 1.2 V | supply | stdcell domain, from outside, up before the rail rises and while it is on (datasheet, Operating conditions) |
| vref | analog | out | reference for the LDO inputs, 10 pF at most and no bypass capacitor (datasheet, Operating conditions) |
| trim[5:0] | 1.2 V | in | static Rtrim code, typical 32 |
| swap, track_a, track_b, strobe, dac[4:0] | 1.2 V | in | from brr_cal |
| decision, bias_ok | 1.2 V | out | to brr_cal |
| clk, rst_n | 1.2 V | in | 1 MHz clock and reset of brr_cal |
| ready | 1.2 V | out | calibration done, from brr_cal |

## Calibration

brr_cal leaves reset with ready low, swap low, both holds tracking and the DAC at 16. Once bias_ok has passed its two-flop synchroniser, the controller waits 40 cycles of the 1 MHz clock, so that VREF has come back from the hand-over and from the fade of the start-up's injector. Each of the five rounds then tracks VREF with load A as the diode for 9 cycles, opens hold A, swaps, tracks with load B for 9 cycles, opens hold B and strobes the comparator. The bit is decided on the second edge after the strobe, and a round takes 22 cycles. After the LSB the final code is held for 8 cycles before ready rises, 158 cycles after bias_ok is synchronised, 176.4 us after the start of a 10 us ramp to 3.3 V at typical and 27 C. A fall of bias_ok at any time returns the controller to its wait with ready low.

One DAC code moves 0.065% of Is from one load to the other, a step of 1.24 mV in VREF_A - VREF_B at typical, which is 0.36 sigma of the load pair. The 31 codes span 11 sigma of the pair each way.

The whole-circuit search lands within one step of the DC search. With load offsets planted in copies of the core (offset_null) four of the five cases end on the DC code and one a code below, with the controller's clock at 1 MHz and at 1.25 MHz. One of them sits 4 codes from mid-scale, where a first round taken before VREF has settled gets the MSB wrong (doc/notes/cal-fast-clock-margin.md). Every start-up run ends at 15 but the one at slow, 2.97 V and 110 C, which ends at 16. The DC search gives 15 there, with its null half-way between 15 and 16 (VREF_A - VREF_B is +0.73 mV at 15 and -0.73 mV at 16), so an error of half a step moves the transient's code. It took the removal of a swap-bus coupling in the drawn core and a faster local loop (doc/notes/cal-offset-null-gap.md). The comparator stores the offset of its preamplifier while both holds track position A, which brings its offset sigma from 0.68 to 0.049 mV (cmp_offset, 40 seeds), and its budget of offset, noise, kickback and settling closes at 0.21 mV against a quarter step of 0.31 mV at typical, and at 0.21 against 0.35 mV at fast (doc/block_results.md, doc/notes/cmp-offset-autozero.md).

## Use

The project needs ngspice 45 with its XSPICE code models and Icarus support, Icarus Verilog, Yosys, Magic, Netgen, KLayout with a Python that has its klayout module in PYTHON_EXE, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

One command runs the typical start-up transient, and one passes the tests:

    make tran CORNER=typical
    make test

`make test` builds the controller for d_cosim, runs the controller's Icarus tests, the calibration bench, the Yosys latch check and the tests of the scripts, draws, checks and extracts the core, measures two of the kit's rules on it (scripts/check_rules.py), and then runs `signoff run` whole on signoff/core.toml and signoff/broadrailref.toml. CI runs the same through `.ci/run`.

Other targets while designing:

| target | what it runs |
|---|---|
| `make tran CORNER=slow VDD=2.97 TEMP=0` | start-up and calibration of the whole circuit with the controller in d_cosim |
| `make mc SEEDS=40 VDD=2.97` | the DC offset search at the slow corner for each seed, with VREF before and after |
| `make psrr CORNER=fast` | rejection from 1 Hz to 10 MHz into 10 pF |
| `make tempco`, `line`, `headroom`, `stability`, `slowramp`, `gain`, `dip`, `model_dac`, `railoff`, `offset_null` | one bench at CORNER |
| `make layout lvs pex` | the core's GDS, Magic's DRC counted by place and the kit's KLayout DRC, netgen LVS and C-only extraction into build/layout/; the extracted capacitors are written sorted, so one layout gives one netlist |
| `make plots-layout`, `make check-rules` | the layout plot, and the LU.b and wide-metal spacing figures of the core |
| `make plots JOBS=4` | every datasheet plot from its own runs, about 24 CPU-minutes, most of them in the 80 runs of mc |
| `make noise CORNER=fast` | VREF's output noise from .noise, and one rppd strip against 4kTR |
| `make model CORNER=fast` | the model's fit and search against the transistors for 8 seeds at CORNER, printed seed by seed |
| `make logic` | the controller's Icarus tests, the calibration bench around the model, the reset test, the latch check and the OpenROAD flow |

## Verification

The benches in benches/ are plain ngspice decks or short scripts, judged by `signoff run` from signoff/broadrailref.toml, which includes the locked limits in signoff/broadrailref.limits.toml. The DC benches (mc, tempco, headroom, psrr, line, gain, stability, model and the core bench) instance brr_reference and drive its level-shifted calibration nets from benches/brr_search_drive.spice. The offset search (benches/brr_search.spice) is one DC sweep through every code in both load positions, each point starting from the last, and the successive approximation is read from that table. Only its first point solves afresh. tempco, psrr, line, stability, headroom and gain then take their figures in the state that brr_cal leaves after ready, with the final code, swap low and both holds open (doc/notes/bench-after-ready-state.md). The whole-circuit benches (startup, railoff, offset_null) run brr_top with brr_cal in d_cosim behind kit stdcell buffers on vdd_logic, and the controller's clock is a sine into its bridge (doc/notes/top-startup-clock-steps.md).

Bench model (benches/model.sh) fits rtl/brr_model.sv at the corner and seed of each run from three runs of the transistors: the reference's own offset search, whose sweep goes on through the three rails at code 16, followed by one temperature sweep to two more temperatures; brr_comparator alone in one round of brr_cal; and a 10 us ramp with the controls static, which ends 2 us after bias_ok. benches/model_fit.py turns them into the model's parameters, runs brr_cal with the fitted model through a ramp and the whole search in Icarus, and compares its code and its VREF at the transistors' code with the transistors' search. Bench model_dac walks all 32 codes in both load positions without mismatch at each corner and gives the largest gap between the transistors' VREF_A - VREF_B and the model's DAC, one step a code through codes 0, 16 and 31, in steps (row model_dac_line, at most half a step). Bench dip starts the reference at its operating point with the controls that brr_cal sets when bias_ok falls, dips the rail to 2.0 V for 20 us with 2 us edges, and takes VREF's largest excursion over its value before the dip (row dip_overshoot). Bench calbench (tests/logic/calbench.sv, driven by tests/logic/calbench.py) runs brr_cal against the model through the 61 cases of tests/cases/calbench.txt and checks each against a code it computes from the model's equation. Bench flow (flow/run.sh) takes brr_cal through OpenROAD-flow-scripts on ihp-sg13g2 and times the routed block at the slow and the fast corner, one at a time, with a 5% derate.

The planted faults are patches that signoff applies to a copy:

| fault | file | caught by |
|---|---|---|
| an R1 strip wired into R2 in the layout | tests/faults/core_r1_strip_in_r2.patch, in signoff/core.toml | LVS |
| the trim levels taken from the wrong shifter outputs | tests/faults/trim_levels_swapped.patch | nominal |
| the DAC's MSB finger with half its gate fingers, so the DAC is no longer binary | tests/faults/dac_msb_fingers.patch | model_dac_line |
| the first stage of the decision synchroniser on the rising edge | tests/faults/decision_first_stage_rising.patch | logic_bench |

The scripts that compute figures have short tests with known answers and broken inputs, which `make test` runs. They are in tests/layout, tests/model, tests/flow, tests/logic, tests/mc, tests/plots, tests/blocks and tests/offset_null.

The design review is kept in doc/design_review.rst, and design failures met on the way are in doc/notes/.
