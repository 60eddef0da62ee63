# Block results

These figures come from the block testbenches in benches/blocks/, run on the schematic with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`. Slow is ss with wcs passives at 2.97 V and 0 C, fast is ff with bcs passives at 3.63 V and 110 C. Mismatch figures use the kit's mismatch models with 40 fixed seeds unless a row says otherwise. The figures of the whole reference are in the README and come from the top-level benches.

## Core, current amplifier and start-up

Run on the three blocks alone, with trim code 32, swap low and no offset DAC attached. The current amplifier has K = 2 x 20/7 behind a 0.6 Mohm gate filter (doc/notes/amp-gain-filter.md).

| figure | bench | typical | slow | fast |
|---|---|---|---|---|
| VREF (V) | core_op | 2.3563 | 2.3686 | 2.3422 |
| tempco, box, 0 to 110 C at 3.3 V (ppm/C) | core_tc | 14.4 | 13.3 | 27.1 |
| line, 2.97 to 3.63 V (mV) | core_op | 0.19 | 0.17 | 0.29 |
| PSRR at 10 Hz, 2.97 V (dB) | core_psrr | 66.9 | 67.4 | 64.2 |
| PSRR at 1 MHz (dB) | core_psrr | 37.9 | 39.6 | 36.9 |
| largest VCE / least Q1 VCE (V) | core_op | 1.00 / 0.89 | 1.07 / 1.07 | 0.90 / 0.50 |
| K into a held 2.4 V | core_amp | 5.78 | 5.76 | 5.81 |
| MX current over Is | core_op | 0.77 | 0.74 | 0.79 |
| rail current (uA) | core_op | 10.5 | 8.7 | 14.9 |
| supply-driven current into vref, 2.97 to 3.63 V (nA) | core_amp | 47 | 44 | 49 |
| worst 0.5% settling after a 10 us ramp to 2.97 V, 0 and 110 C (us) | core_start | 53.9 | 64.1 | 44.8 |
| rail at which bias_ok_h rises, slow sweep (V) | core_handover | 2.67 | 2.66 | 2.71 |
| MX current over Is as bias_ok_h rises | core_handover | 0.61 | 0.58 | 0.67 |
| rail above which the injector is off, slow sweep (V) | core_handover | 2.50 | 2.50 | 2.52 |
| fall of bias_ok_h after VREF leaves its 1.45% band, 10 us rail fall (us) | core_railoff | -0.15 | -0.32 | +0.03 |
| VREF recovery after a dip of the rail to 2.0 V (us) | core_ramp | 43.9 | 55.0 | 36.6 |
| trim LSB (mV) | core_trim | 2.09 | 1.88 | 2.66 |

The settling is slower than with K = 7.43 (29 to 34 us), because K Is takes longer to build up behind the larger filter and the injector now fades over about 40 us. While the injector fades, MX's current falls from about 4 uA to its final value, and VREF stays a few mV off until it has.

The start-up rows of this table (core_start, core_handover, core_ramp and core_railoff) were run before the start-up got its floor on x, its hysteresis on sense, the injector's source resistor and the 30 us fade, and have not been run again since. Block bench top_ramp runs the present start-up in the whole reference with the controls where brr_cal holds them before round 1 (extracted core):

| figure | bench | typical | slow | fast |
|---|---|---|---|---|
| VREF over its final value, 10 us ramp to the corner's rail (%) | top_ramp | 1.3 | 2.7 | 3.1 |
| bias_ok after the start of the ramp (us) | top_ramp | 16.2 | 27.4 | 14.7 |
| VREF against its settled value 40 us after bias_ok (mV) | top_ramp | 1.2 | 6.5 | 0.2 |
| VREF over its final value after 20 us at 2.0 V (%) | top_ramp | 5.8 | 3.5 | 9.2 |

In the hand-over sweep (core_handover) the rail rises slowly from 0 V. The injector carries VREF up to about 2.45 V of rail and turns off once MX starts to conduct, and bias_ok_h rises only when the headroom detector sees vdd 0.3 V above vref, with MX at 0.58 Is or more. At no point are both the injector and MX off above 2.5 V. At slow, bias_ok_h follows the rail to 0.557 V while the rail is between 0.54 and 0.57 V, just above the down-shifter's trip at 0.54 V, because nothing drives sense at that rail.

A rail that falls from 3.3 V to 0 V in 10 us trips the headroom detector as the rail comes within 0.3 V of vref, so bias_ok_h falls before or with VREF leaving its band (core_railoff, doc/notes/startup-rail-fall.md). When the rail rises again after 100 us at 0 V, bias_ok_h pulses high for about 3 us at typical and slow while the rail passes 0.9 to 2.0 V (doc/notes/startup-second-ramp-glitch.md).

Mismatch figures come from benches/gain.sp on the whole reference with 40 fixed seeds. The least MX current is 0.45 Is at slow and 0.54 Is at fast, and K lies between 5.65 and 5.90 at slow and between 5.71 and 5.89 at fast. A 1 ms ramp reaches the right VREF at every corner. The trim is monotonic, and the step from code 31 to 32 is 1.5 LSB because of the resistance of the closed switches.

## Offset DAC and comparator

All figures in this section come from the schematic. One DAC code moves one LSB from one load to the other, so a step shifts the A-B current of the pair by two LSB. The step in VREF_A - VREF_B is the difference of the DC operating points at codes 15 and 16 of the whole circuit (cal_settle), and the pair sigma in mV is the pair's current sigma scaled by that step. Mismatch figures use 40 fixed seeds.

| figure | bench | typical | slow | fast |
|---|---|---|---|---|
| LSB (% of Is) | dac_transfer | 0.0647 | 0.0680 | 0.0576 |
| step, A-B current (% of Is) | dac_transfer | 0.129 | 0.136 | 0.115 |
| range without mismatch, A-B current (% of Is) | dac_transfer | -2.01 to +2.01 | -2.11 to +2.11 | -1.79 to +1.79 |
| least step over 40 seeds (LSB) | dac_transfer | 0.888 | 0.885 | 0.896 |
| worst INL over 40 seeds (LSB) | dac_transfer | 0.13 | 0.12 | 0.16 |
| load pair A-B sigma (% of Is) | dac_pair_sigma | 0.357 | 0.386 | 0.283 |
| step in VREF_A - VREF_B (mV) | cal_settle | 1.24 | 1.20 | 1.42 |
| load pair sigma in VREF_A - VREF_B (mV) | dac_pair_sigma, cal_settle | 3.43 | 3.40 | 3.48 |
| step over pair sigma | | 0.36 | 0.35 | 0.41 |
| range, 31 steps, over pair sigma | | 11.2 | 10.9 | 12.6 |

The fingers are single long devices with 0.3u gate fingers (0.3u/740u, 0.3u/370u, then one, two and four fingers of 185u), because stacks stall the operating point (doc/notes/dac-stack-convergence.md). Their gate area on lg is about 780 um2, the same as the 0.3u/84u fingers before, so the local loop keeps its margin (doc/notes/dac-gate-load.md). The step used to be 2.6 sigma of the pair, and the search then only removed the DAC's own half step (doc/notes/dac-step-size.md).

The comparator holds VREF in each position on a 2.2 pF MIM cap, with a balance cap of the same size on vref during track B, and amplifies the held difference in an auto-zeroed preamplifier (gain near 18, 4 uA tail) ahead of the StrongARM. Hold B also tracks during track A, so the preamplifier stores its own offset at its output while both holds see the same VREF, and the StrongARM's offset is divided by the gain (doc/notes/cmp-offset-autozero.md). The figures are from the comparator's block benches on the schematic, with the round timing of brr_cal (`signoff sim benches/blocks/blocks.toml BENCH`, 40 seeds for the offset), run on the netlists of commit b76615a, whose comparator, balance cap included, is that of commit 9136a94. Since then xmn2 of the output NOR latch has been doubled, so that the latch powers up with decision low (doc/notes/transient-stall-power-edges.md). The latch comes after the StrongARM, and cmp_delay with it gives the same delays at all three corners; the other comparator benches were not run again. Before the balance cap (commit 9f913b9) the offset sigma was 0.041, 0.041 and 0.047 mV and the means -0.002 to -0.013 mV. With the balance cap, whose switch has no dummy, the sigma is 0.049 to 0.056 mV. What raised it was not isolated. The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so cmp_noise takes .noise of the frozen StrongARM in its integration phase weighted by the sinc squared of its integration time and referred back through the preamplifier's gain, the preamplifier's own noise sampled twice 11 us apart, and the kT/C noise of the holds and of the latch gates.

| figure | bench | typical | slow | fast |
|---|---|---|---|---|
| offset sigma, 40 seeds (mV) | cmp_offset | 0.049 | 0.050 | 0.056 |
| offset mean, 40 seeds (mV) | cmp_offset | -0.013 | -0.014 | -0.024 |
| noise sigma, estimate (uV rms) | cmp_noise | 73 | 68 | 86 |
| switch charge, A-B difference (mV) | cmp_kickback | 0.017 | 0.0285 | 0.0035 |
| input-independent kickback error (mV) | cmp_kickback | 0.0045 | 0.005 | 0.0035 |
| decision delay at 1 / 0.2 / 0.02 mV (ns) | cmp_delay | 48 / 51 / 56 | 52 / 55 / 61 | 53 / 57 / 63 |
| hold A / hold B droop over 20 us (uV) | cmp_droop | 0 / 0 | 0 / 0 | 27 / 49 |
| preamplifier gain | cmp_bias | 18.0 | 17.1 | 16.7 |
| static current (uA) | cmp_bias | 6.0 | 4.7 | 7.6 |

The comparator benches set gmin to 1e-15, because the default gmin drains about 20 pA from each hold node in simulation only (doc/notes/cmp-gmin-leak.md).

### Settling of VREF after a swap

Every swap of the load pair dips VREF, and the local loop brings it back. cal_settle runs three search rounds of brr_top with the round timing of brr_cal (codes 16, 15, 16, 15) and compares the held difference with the DC difference of the same code. The null shift is how far the held difference moves the zero crossing between codes 15 and 16, in mV of VREF_A - VREF_B. A gain error of the held difference does not move the null. With 8 cycles of tracking and the 5 pF Miller cap the shift was -0.37 mV at typical and -1.19 mV at the fast corner on the schematic, and on the extracted core the swap_h bus beside lb added -1.4 mV (doc/notes/layout-swap-bus-coupling.md). The table is for the present core (1.7 pF, shielded swap buses), the auto-zeroed comparator with its balance cap, the DAC with its 10 fF finger caps and brr_cal's 9-cycle tracks, on the extracted core. The typical, slow and fast columns come from `signoff sim benches/blocks/blocks.toml cal_settle` with the finger caps. The cross-corner columns are from the netlists of commit 9136a94, before the finger caps, and were not run again. Without the finger caps, the same day's run gave -0.03, +0.03 and +0.14 mV at typical, slow and fast (doc/notes/transient-stall-power-edges.md). Without the balance cap the fast corner gave +0.39 mV (doc/notes/cmp-hold-load-balance.md).

| figure, 9 us tracks | bench | typical | slow | fast | slow-fast cross | fast-slow cross |
|---|---|---|---|---|---|---|
| null shift (mV) | cal_settle | -0.07 | +0.03 | +0.06 | -0.04 | -0.01 |
| VREF slope when hold A opens (mV/us) | cal_settle | 0.07 | -0.12 | -0.38 | 0.05 | 0.09 |
| VREF slope when hold B opens (mV/us) | cal_settle | 0.10 | -0.08 | -0.25 | 0.08 | 0.11 |

cal_settle sets rshunt to 1e14 in place of the 1e12 of the top-level benches, which drains the hold nodes through the internal nodes of their devices (doc/notes/cal-rshunt-hold-droop.md).

### Comparator budget

The offset sigma, the noise, the kickback and switch-charge difference and the settling error must together stay under a quarter of the step.

| term (mV) | bench | typical | slow | fast |
|---|---|---|---|---|
| offset sigma | cmp_offset | 0.049 | 0.050 | 0.056 |
| noise sigma, estimate | cmp_noise | 0.073 | 0.068 | 0.086 |
| kickback and switch charge difference | cmp_kickback | 0.022 | 0.034 | 0.007 |
| settling, null shift | cal_settle | 0.070 | 0.030 | 0.063 |
| sum | | 0.21 | 0.18 | 0.21 |
| quarter step | cal_settle | 0.31 | 0.30 | 0.35 |

The budget closes with a margin of 0.10 to 0.14 mV, the least at typical. At the fast corner VREF still moves by 0.2 to 0.4 mV/us when the holds open. The bare StrongARM had 0.68 mV of offset sigma, and the sum was 0.97 mV at typical. Taken at three sigma, offset and noise alone add to 0.37 mV at typical and 0.43 mV at fast, so a decision within about a third of a step of the null can still go either way, which the search's tolerance of one step covers. The kT/C noise of the 2.2 pF holds is most of the noise, and halving it would take four times the cap on VREF during track A.

## VREF spread by source

spread_budget runs the core, current amplifier, start-up and offset DAC at the slow corner for 40 fixed seeds, with the kit's mismatch on one group of devices at a time (mm_ok=0 on every other MOS, npn13G2 and rppd). It takes VREF at code 16 with swap low, and for the load group and for all devices together it also runs the DC offset search of the mc bench and takes VREF at the code found. The figures come from the schematic, and the bench must be run with --schematic. The groups go by the schematic's instance names, while the extracted core numbers its devices, so on the extracted core spread_budget.py stops with an error instead of turning off the mismatch of the whole core.

| source, VREF sigma (mV) | 0 C | 110 C |
|---|---|---|
| Q1/Q2 pair | 4.86 | 6.83 |
| Q4 and Q5 | 1.41 | 2.00 |
| resistor ratios (Ra, Rb, R1, R2, Rlow, Rtrim) | 1.40 | 1.98 |
| load pair MP7/MP8 with the DAC, before calibration | 1.54 | 1.56 |
| load pair MP7/MP8 with the DAC, after calibration | 0.20 | 0.22 |
| Q3, MP6, MX, current amplifier and start-up | 0.05 | 0.04 |
| all devices, before calibration | 6.48 | 8.96 |
| all devices, after calibration | 6.14 | 8.68 |

Each group draws its own random numbers, so the groups add up in root sum of squares only, and with 40 seeds each sigma is known to about 11%. The rows before calibration give 5.5 mV (0 C) and 7.6 mV (110 C) that way, against 6.5 and 9.0 mV with all devices at once.

The calibration takes the load pair from 1.5 mV to 0.2 mV, which is what a step of 0.36 pair sigma leaves. That is only a small part of the whole, because the spread is set by the bipolar pair. Q1/Q2 alone gives 4.9 mV at 0 C and 6.8 mV at 110 C, since the kit draws 10% area mismatch once for each npn13G2 and Q2 has only 64 instances. Q4, Q5 and the resistor ratios come next at 1.4 to 2.0 mV each.

The mismatch_yield row passes with 39 of 40 at 110 C because its mean sits +0.68% from nominal and its sigma is 0.42% (mc bench, whole circuit, CI run of commit 96078a3), which leaves the edge of the 1.45% band about 2 sigma away. Only the pair term can buy the missing margin. Twice the Q1/Q2 instances (1024 and 128) would bring it to about 4.8 mV at 110 C and the total after calibration to about 6.3 mV here, which puts the band edge about 3 sigma from that mean. The whole circuit then has about 1700 devices in place of 1130, of which 1190 in place of 616 are npn13G2, so every DC and transient run of the whole circuit costs roughly 1.5 to 2 times as much CPU time (offset_null, four 185 us start-up transients with their DC searches, takes about 6 CPU-minutes).

## Level shifters

Worst over 0, 27 and 110 C, vdd_logic 1.08 and 1.32 V and the rail at 2.97 and 3.63 V, at each process corner (shift_up, shift_down). The sf and fs crossings are corners of the block configuration only.

| corner | up delay (ns) | up static, rail (nA) | up static, logic (nA) | down delay (ns) | down output with the rail off |
|---|---|---|---|---|---|
| tt | 1.62 | 0.097 | 1.41 | 1.25 | 0.75 uV |
| ss | 1.91 | 0.025 | 0.20 | 1.59 | 0.29 uV |
| ff | 1.41 | 0.41 | 8.27 | 1.01 | 2.2 uV |
| sf | 1.71 | 0.10 | 3.46 | 1.34 | 1.5 uV |
| fs | 1.57 | 0.15 | 0.78 | 1.19 | 0.4 uV |
