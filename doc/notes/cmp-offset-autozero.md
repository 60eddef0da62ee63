# Comparator: offset cancelled by an auto-zeroed preamplifier

## Symptom

The bare StrongARM had an offset sigma of 0.68 mV over 40 seeds (cmp_offset, typical). The comparator may spend only a quarter of a DAC step (0.31 mV at typical, 0.30 mV at slow) on offset, noise, kickback and settling together, so the offset alone was over twice the allowance (cmp-offset-budget.md).

## Cause

The offset is the VT mismatch of the 12 x 5u/5u input pair and of the latch. Bringing it down to about 0.1 mV by area would take some 40 times the gate area, and the pair would then load the hold caps more than the caps themselves.

## Fix

A preamplifier now sits between the hold caps and the StrongARM, and its offset is stored at its output. It is an NMOS pair (4 x 10u/1u a side) on a 4 uA tail with 400 kohm rppd loads, for a gain near 18. Its drains drive the latch gates (gp, gq) through 1.5 pF MIM coupling caps. Hold B tracks in both phases, through a copy of the A switch while track_a is high. During track A both holds therefore follow the same VREF while the latch gates are tied to cm, a bias node at the output common mode of the preamplifier. The coupling caps charge to the preamplifier's offset times its gain. When track_a falls both holds open, and the auto-zero switches open about 3 ns later. In track B only hb moves, so the latch gates see the gain times the change from VREF_A to VREF_B, and the StrongARM's own offset is divided by the gain to its gates (11.6 at typical, 8.8 at fast, with the pair conducting).

The preamplifier settles slowly during auto-zero, with a time constant of 0.44 to 0.64 us while the coupling caps are tied to cm (cmp_bias), so the hold steps at the end of track A are mostly not stored. This costs little, because both holds take the same step there and hb takes it again when track B ends. At the null cmp_offset finds both holds 36 uV below VREF at typical.

The preamplifier and its bias draw a static 4.7 uA at slow, 6.0 uA at typical and 7.6 uA at fast (cmp_bias). VREF now sees two hold caps (about 4.3 pF, twice hold_cap_pf of cmp_noise) through their switches in each track phase, both holds during track A and hold B with a balance cap during track B (cmp-hold-load-balance.md), and the first track after power-up draws 9.7 pC from it at typical (cmp_kickback).

| figure | bench | typical | slow | fast |
|---|---|---|---|---|
| offset sigma, 40 seeds (mV) | cmp_offset | 0.041 | 0.041 | 0.047 |
| offset mean, 40 seeds (mV) | cmp_offset | -0.002 | -0.004 | -0.013 |
| offset without mismatch (mV) | cmp_offset | 0.001 | 0.001 | -0.009 |
| noise estimate (uV rms) | cmp_noise | 73 | 68 | 86 |
| switch charge, A-B difference (mV) | cmp_kickback | 0.016 | 0.028 | 0.005 |
| offset sigma, noise and switch charge (mV) | | 0.130 | 0.137 | 0.138 |
| decision delay at 0.02 mV (ns) | cmp_delay | 56 | 61 | 63 |

The offset without mismatch at fast is mostly the leakage that ha collects over the 11 us between the end of track A and the strobe, while hb holds for only 1 us (cmp_droop gives 27 uV on ha over 20 us at fast). With 20 ns control edges cmp_kickback at typical still makes every decision right, with a switch charge difference of 0.010 mV.
