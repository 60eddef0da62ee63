# Calibration: first round decided on a ringing VREF

## Symptom

offset_null at typical gave code 16 for the case with a load B unit 4% wider, where the DC search finds 8, so code_gap_steps was 8. The other three cases ended within one code of the DC search. An earlier run of the same bench, on the netlists before the current amplifier was changed to K = 5.7 with a 0.6 Mohm gate filter, ended within one code in every case.

## Cause

VREF had not settled when the search began. With the present current amplifier and start-up, VREF rings by about 25 mV with a period near 40 us after the ramp (2317 mV at 38 us, 2367 mV at 60 us, 2345 mV at 78 us). Round 1 samples position A at 54.5 us and position B at 66.5 us, and the swing between the two samples (+12 mV) outweighed the planted offset (-10 mV at code 16). The start-up bench of the same netlists shows the same ringing.

## Fix

Not fixed yet. The search needs VREF within about a quarter step of its final value before round 1, which the 32-cycle wait gave with the earlier amplifier. The ringing has to be damped in the global loop, since a longer wait cannot fit in the 200 us start-up limit.
