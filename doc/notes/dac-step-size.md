# Offset DAC: one step larger than the offset it trims

## Symptom

The calibration did no measurable work. Over 80 seeds at the slow corner the DC search ended at code 14, 15 or 16, and the VREF sigma was 6.55 mV before and 6.59 mV after calibration at 0 C (9.52 and 9.81 mV at 110 C).

## Cause

A code step moves one LSB from one load to the other, so it shifts the A-B current of the pair by two LSB. With an LSB of 0.465% of Is that was 0.93% of Is, while the pair's own A-B sigma is 0.357% (typical). One step was 2.6 sigma, so the search could only ever remove the DAC's own half step at code 16.

## Fix

The LSB is now about 0.065% of Is, so one step is 0.13% of Is, 0.36 sigma of the pair at typical and 0.41 sigma at the fast corner. Bit 0 is a single 0.3u/740u device, bit 1 is 0.3u/370u, and bits 2 to 4 are one, two and four 0.3u gate fingers of 185u. The range of 31 steps still spans 11 to 13 sigma, and the gate area on lg (about 780 um2) is no larger than before. dac_transfer finds the least step over 40 seeds at 0.885 LSB, so the DAC stays monotonic at every corner.
