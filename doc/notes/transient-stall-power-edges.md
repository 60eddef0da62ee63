# Whole circuit: time step collapses at the rail's edges, on some extraction orders

## Symptom

A sign-off run failed on spec where the clean-clone runs here had passed. Three more spec runs of the same commit, each on a fresh extraction, gave one failure:

- railoff at the fast corner stopped with "Timestep too small" at 206.912 us, as the rail fell through 1.12 V.
- offset_null, case a_half, stopped the same way at 1.891 us, as the rail rose through 0.62 V.

Both named instance x7 of Q1 in the extracted core. The fixes below lie elsewhere, in the comparator and the DAC.

Magic writes the coupling capacitors of the extraction in another order on every run. Only that order differed between the four runs, and it moves the last digits of every transient. With the extraction's capacitor lines shuffled by fixed seeds, the start of the a_half transient (12 us) stopped at 1.891 us on 4 orders of 80. The railoff deck at fast (230 us) stopped at 206.912 us on 2 orders of 16. Every stop came at the same time point, so each is one hard step that rounding decides.

## Cause

- **Rising rail.** The comparator's NOR latch is symmetric. At typical, with no mismatch, it sat at its balance point (decision_h and decision_b both near 0.27 V) until the rail passed 0.6 V. There the loop gain crosses one and the balance point turns unstable, and the Newton step fails.
- **Falling rail.** The DAC's finger nodes f0 to f4 carry nanoamperes and about 1 fF of device capacitance. Near 1.1 V of falling rail, f0 folds over from 0.92 V to 0.56 V within one 23 ns step. The solver could not follow the fold on some orders.

## Fix

- **Rising rail.** In brr_comparator, xmn2 is now twice xmn4 (2u/0.5u), so the latch powers up with decision low. xmn2 only pulls while decision_b is high, so it never fights a set. cmp_delay gives the same delays as before at all three corners (48/51/56, 52/55/61 and 53/57/63 ns).
- **Falling rail.** In brr_offset_dac, each finger node has a 10 fF MIM cap to vss. At a code step a finger node moves by the la-lb difference, which reaches 0.4 V in the railoff run at fast. The charge that it passes on settles within the track. cal_settle on the extracted core moved the null by -0.07, +0.03 and +0.06 mV at typical, slow and fast, against -0.03, +0.03 and +0.14 mV on the same day's run without the caps. The comparator budget still closes (doc/block_results.md).
- **Reproducible netlists.** scripts/lvs_mend.py writes the extracted capacitors sorted by their two nets and renumbered, so one layout gives one netlist on every run.

## Checks

These runs used the shuffled extraction orders and both changes applied:

- a_half, first 12 us: 80 orders of 80 ran through, where 4 had stopped before.
- railoff at fast, 230 us: 32 orders of 32 ran through, where 2 of 16 had stopped before.

Two partial fixes were also tried, each alone:

- Ideal 10 fF caps on the finger nodes ran 16 orders of 16 through on the falling edge. They were not tried on the rising edge.
- A 20 fF cap on decision_b ran 80 orders of 80 through on the rising edge. On the falling edge it still stopped on 3 orders of 16.
