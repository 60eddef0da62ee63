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

Every run is `signoff sim signoff/broadrailref.toml offset_null --corner typical` on the extracted core. The longer wait cures the MSB. The gap of two steps stays, and rshunt, which drains the hold caps in simulation only, is not its cause. With 9-cycle tracks the slow corner ended 3 to 5 codes above its DC search, so the design keeps attempt 2. The row stays pending at 2 steps. What is left is most likely VREF not yet settled when each hold opens (up to 3 mV/us in round 1, from the slope figures of the start-up bench), which only a faster global loop or an offset-cancelling comparator with a longer budget of time can remove.
