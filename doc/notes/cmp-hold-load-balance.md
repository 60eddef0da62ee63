# Comparator: VREF loaded differently in the two positions

## Symptom

With the auto-zeroed comparator in place, cal_settle on the extracted core moved the null by +0.39 mV at the fast corner, where the bare StrongARM had given +0.09 mV with the same core and timing. The held difference read 0.66 and 0.71 mV high at code 15 and 0.30 mV high at code 16, and the comparator budget no longer closed at fast (0.53 mV against a quarter step of 0.35 mV). Typical and slow barely moved.

## Cause

Hold B tracks in both positions, so during track A vref carries both 2.2 pF holds and during track B only one. The local loop settles from each swap into a different load in the two positions. At the fast corner VREF is still moving by 0.2 to 0.4 mV/us when the holds open, and the two positions leave different parts of their swap transient in the samples.

## Fix

A third cap of the same size, behind a copy of the hold B switch, stands on vref while track_b is high, so vref carries two hold caps in both positions. cal_settle then gives a null shift of +0.14 mV at fast and -0.03 mV at typical.

The balance cap's switch has no dummy. Over 40 seeds, cmp_offset with the balance cap gives an offset sigma of 0.049, 0.050 and 0.056 mV (typical, slow, fast), against 0.041, 0.041 and 0.047 mV without it, and the comparator budget still closes (doc/block_results.md). Which part of the balance cap raised the sigma was not isolated.
