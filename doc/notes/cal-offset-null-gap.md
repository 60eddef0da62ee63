# Planted offsets: the transient search ends above the DC search

## Symptom

The offset_null bench plants a load-pair offset of both signs in copies of the core and compares brr_cal's final code in the whole-circuit transient with the DC search on the same copy, at typical. With the controller waiting 32 cycles and tracking 11 cycles a position, the case that moves the DC search to 8 ended at 16 in the transient, and every other case one code high.

## Cause

The reference still rings after the start-up hands over, by about 25 mV with a period near 40 us at typical, since the current amplifier got its 0.6 Mohm gate filter. Round 1 sampled at about 55 us, on the ringing, and took the wrong MSB. Beside that, the transient search reads VREF_A - VREF_B about one to two steps (1 to 2 mV) higher than the DC search, so it keeps bits that the DC search drops.

## Attempts

| attempt | wait before round 1 | track a position | rshunt | worst gap (steps) |
|---|---|---|---|---|
| first circuit | 32 cycles | 11 cycles | 1e12 | 8 |
| 1 | 56 cycles | 9 cycles | 1e12 | 2 |
| 2 | 48 cycles | 10 cycles | 1e12 | 2 |
| 3 | 48 cycles | 10 cycles | 1e14 | 2 |
| 4 | 40 cycles | 9 cycles | 1e12 | 1 |

Every run is `signoff sim signoff/broadrailref.toml offset_null --corner typical` on the extracted core. The longer wait cures the MSB. With 9-cycle tracks the slow corner ended 3 to 5 codes above its DC search, so attempts 1 to 3 kept 10-cycle tracks, and the gap of two steps stayed. rshunt, which drains the hold caps in simulation only, was not its cause.

## Cause of the last two steps

The gap came from the drawn core. In the channel of Metal4 buses, swap_h ran beside lb for the whole width of the core, 23.6 fF of coupling against about 1.5 fF to every other swap-sensitive net. Each edge of swap_h pushed 3.3 V through it into lb, which is the diode node in one position and the output in the other, so the kick changed sign with the direction of the swap and did not cancel between the holds. cal_settle on the extracted core read the held difference 1.4 mV below DC in every round, against +0.2 mV on the schematic. The same runs also showed the swap tail of the local loop, whose crossover was 35 kHz with the 5 pF Miller cap.

The figure sat on the limit. On the same commit the schematic gave a gap of one step and the extracted core two, so a small change in the run could move it across.

## Fix

Attempt 4 moves the swap buses between static trim buses (doc/notes/layout-swap-bus-coupling.md) and cuts the Miller cap to 1.7 pF (doc/notes/core-miller-settling.md). cal_settle on the extracted core then gives settle errors of +0.04, -0.15 and +0.05 mV at typical, and the tracks are back to 9 cycles with a 40-cycle wait. offset_null ends with three cases on their DC code and one a code below (code_gap_steps = 1), so the row is met. A gap of two would now need an error of a whole step (1.24 mV).
