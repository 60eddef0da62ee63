# Start-up: VREF overshoot at the hand-over

## Symptom

With a 10 us ramp VREF ran past its final value before bias_ok rose, by 15.9% at typical and at fast (2.73 V at 11 us), and by 6.4 to 9.0% at 2.97 V. When the rail came back from 20 us at 2.0 V it went 23% over at typical. ready was low all the while, but the LDOs that VREF feeds would have followed.

## Cause

Two things add up while the injector is on.

- The injector had its gate at vss and its source on vdd, so it gave 14 uA at 3.3 V against about 6.5 uA that the core needs at its target, and it pulled VREF up with the rail (0.5 V/us at the end of the ramp).
- While VREF is below its target the amplifier drives x as low as Q1 allows, 0.3 V with a slow approach and near 1.0 V with the fast one. MX needs about 1.45 V on x to take the surplus. The amplifier sees the error of VREF divided by the PTAT gain, so it lifts x by only 0.07 V/us, and VREF kept rising until x got there.

A weaker injector alone made it worse, because the slower approach let the amplifier wind x all the way down: 1u/16u gave 5.5 to 11.4% over the three corners at 2.97 V (0 and 110 C) and at their own rails.

## Fix

brr_startup now limits both.

- A follower from vdd with its gate on sense (8u/1u) holds x at a floor while sense is high. The floor sits where the replica, and so MX, carries the current that pulls sense up, so it follows MX's threshold over process and temperature, and it lets go as soon as MX conducts more than that.
- A 0.5u/100u PMOS adds about 0.4 uA to the pull-up of sense while bias_ok_h is low. It raises the floor to about 0.5 uA in MX during the start-up and leaves only the bleeder to hold bias_ok_h once it is high, so bias_ok_h still falls only when MX drops to about 0.1 Is.
- The injector has 54 kohm of rppd in its source, so it gives 5 to 12 uA with VREF near 2.2 V over the rail range. The same value in rhigh gave the same start-up, but the DC search of bench mc took 40 to 50% longer with it.

The injector's gate now fades over about 30 us (0.5u/140u pull-up) instead of 50 us; the reason is in doc/notes/cal-fast-clock-margin.md.

The floor built from a stack of three diode-connected NMOS and a follower did not work. With bias currents that charge the stack within the ramp, it either sat too low to matter or held MX on hard enough to stall VREF between 0.6 and 1.2 V. A weak pull-up into x while starting (gated by the injector's gate or by bias_ok_h) stalled VREF between 1.1 and 2.2 V when strong (1.37 V at typical) and left 13.6 to 15.7% at 3.3 and 3.63 V when weak. Bypassing the amplifier's gate filter while starting brought bias_ok up to 11 us sooner, but the faster build-up of K Is took VREF 6 to 8% over.

## Results

Block bench top_ramp (benches/blocks/top_ramp.sp: brr_top with the controls where brr_cal holds them before round 1, a 10 us ramp, then a dip to 2.0 V for 20 us with 2 us edges), extracted core. Before is the start-up of commit 7691a6d, run with the same deck.

| corner, rail, temperature | overshoot before (%) | after (%) | bias_ok before (us) | after (us) | dip before (%) | after (%) |
|---|---|---|---|---|---|---|
| typical, 3.3 V, 27 C | 15.9 | 1.3 | 11.8 | 16.2 | 23.5 | 5.8 |
| slow, 2.97 V, 0 C | 9.0 | 2.7 | 15.0 | 27.4 | 16.6 | 3.5 |
| fast, 3.63 V, 110 C | 15.9 | 3.1 | 11.3 | 14.7 | 24.5 | 9.2 |

The whole circuit gives the same picture. In the clean-clone CI run of commit e00d459, VREF goes at most 3.7% over from the ramp (slow, 2.97 V, 110 C, row overshoot_low_rail) and 3.2% from the second ramp of the railoff bench (fast), and the startup row comes to 193.4 us at the latest (slow, 2.97 V, 110 C), against 184.4 us before. bias_ok rises later because the hand-over now waits for VREF to reach its target with x already at the floor.

The return from the dip is still up to 9.2% over at fast and 3.63 V. The injector comes back on during the dip while K Is is still partly there, and the rail's 2 us edge carries VREF up with it. No row judges the dip.
