# Calibration: VREF not settled when the holds open

## Symptom

With 8 cycles of tracking in each position, cal_settle found the held A-B difference shifted against the DC difference by -0.37 mV at typical and -1.19 mV at the fast corner, almost a whole DAC step (1.42 mV). VREF was still moving by 0.25 mV/us (typical) and 1.05 mV/us (fast) when hold A opened.

## Cause

Every swap of the load pair dips VREF, by about 4 mV at typical and 12 mV at the fast corner, and VREF comes back with a time constant near 4 us. The two positions do not recover alike (position A also takes the new DAC code at the same edge), so the part left after 8 us does not cancel between the holds.

## Fix

brr_cal now tracks each position for 11 cycles (26-cycle rounds). The null shift is -0.18 mV at typical, +0.03 mV at slow and -0.16 mV at fast. Ready comes 170 cycles after bias_ok is synchronised instead of 140, about 181 us after the start of a 10 us ramp. A smaller dip at the swap (in brr_core) would let the tracks shorten again.
