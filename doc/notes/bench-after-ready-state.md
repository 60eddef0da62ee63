# DC and AC benches: figures taken with both holds tracking

## Symptom

The tempco, psrr, line, stability, headroom and gain benches judged the reference with both comparator holds tracking. That puts the two hold caps and the balance cap on vref through their switches, about 4.4 pF more than the part carries after ready. psrr_1mhz read 54.4 dB at typical that way, and about 49 dB with the holds open. Only tempco and headroom ran the offset search. The other four stayed at the reset code 16.

Simply opening the holds did not work at every corner. With a nodeset of 0 V on the open nodes, psrr and stability converged everywhere, but line at the fast corner found no operating point at all (gmin stepping, source stepping and the transient operating point all failed). tempco at fast and 3.3 V lost the circuit's solution at 100 C and ended at 0.39 V on vref, which gave a tempco of 8164 ppm/C.

## Cause

With the holds open, five nodes of the comparator have no DC path except leakage and the 1 Tohm of rshunt: the hold nodes ha, hb and hl, and the latch gates gp and gq with their auto-zero switches off. In a DC solution they settle wherever the leakage puts them. That was about 30 mV at 27 C and between 0.6 and 1.5 V at 110 C, where the preamplifier pair half turns on. Newton converges badly on such nodes. A sweep point that fails falls back to gmin or source stepping from scratch, and at the fast corner that can land on a wrong solution of the reference (compare doc/notes/startup-op-injector.md).

## Fix

The drive now has a source Vtrack in benches/brr_search_drive.spice. At 1 (the default) both holds track, as the offset search needs. At 0 both holds are open, with swap and strobe low, which is the state that brr_cal leaves after ready. Each of the six benches runs the search, puts the final code on the drive, sets Vtrack to 0 and then takes its figures.

A DC solution cannot hold charge, so benches/brr_dc_reference.spice keeps every open node at the level it holds after ready through 10 Gohm: ha, hb and hl to vref, gp and gq to cm. With about 2 pF on each node the keeper's corner is near 8 Hz, so it takes no part in the ac sweeps, and while the holds track the switches short it. The benches/stability.sp deck carries the same keepers. With them tempco at fast stays on the circuit's solution up to 110 C, and line at fast finds its operating point. The psrr figures at typical agree within 0.001 dB with a run that has the holds open and no keepers.

Each bench now stops with an error when the search sweep, its own analysis or a measure fails, so a missing figure is never printed from an earlier value.

## Results

Both sets are from the extracted core with the committed netlists, one `signoff sim` run per bench and corner. The "before" runs had both holds tracking, and only tempco and headroom at the searched code. The "after" runs are in the after-ready state at the searched code, which was 15 at every corner. psrr gives the 10 Hz figure at 2.97 V, and the 1 MHz and worst figures at the corner's own rail.

| figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| tc_ppm | 14.80 | 14.80 | 12.96 | 12.96 | 27.23 | 27.23 |
| psrr_10hz_db, 2.97 V | 66.96 | 66.95 | 67.49 | 67.48 | 64.25 | 64.25 |
| psrr_1mhz_db | 54.41 | 49.01 | 57.76 | 53.41 | 51.85 | 47.16 |
| psrr_worst_db | 27.61 | 28.01 | 27.15 | 27.53 | 28.04 | 28.39 |
| delta_mv | 0.190 | 0.190 | 0.169 | 0.168 | 0.284 | 0.284 |
| phase_margin_deg | 61.3 | 68.7 | 63.7 | 72.6 | 58.9 | 65.0 |
| global_gain_db | -10.18 | -10.71 | -9.42 | -9.97 | -10.76 | -11.25 |
| vce_max_v | 0.999 | 0.999 | 1.062 | 1.062 | 0.903 | 0.903 |
| k_gain | 5.782 | 5.782 | 5.765 | 5.765 | 5.791 | 5.791 |

The DC figures do not move, as expected, since the switches carry no DC current either way. Without the hold caps vref loses about 5 dB of rejection at 1 MHz. With the lighter load the local loop crosses over 10 to 15% higher and gains 6 to 9 deg of phase margin. The worst rejection lies near the local loop's crossover (80 to 110 kHz) in both states.

The six benches together took 677 s of CPU after against 571 s before, over the three corners. The search costs each run of psrr, line, gain and stability 5 to 30 s. tempco at typical got faster, since none of its analyses there falls back to gmin stepping any more. Other simulations shared the cores during both sets, so single times are good to about 20%.
