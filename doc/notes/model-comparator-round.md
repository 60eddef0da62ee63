# Model: comparator offset depends on the round's timing

## Symptom

To save CPU time, the comparator's offset for the model was first measured with tracks of 2.5 us instead of brr_cal's 9 cycles. At typical, sample 1, it read 4 uV, against 55 uV with the real round.

## Cause

Over a 9 us track and the wait to the strobe, the hold nodes droop and the preamplifier's stored offset settles further. A shorter round sees less of both, so it measures another comparator.

## Fix

benches/model_cmp.sp keeps brr_cal's round (9 us per position, strobe 1 us after hold B opens). It bisects five times within 0.25 mV, which is six sigma of the block's own 40-seed run, to a resolution of 16 uV, and a larger time step of 100 ns outside the edges saves a quarter of the time with the same result.

## rshunt

With brr_cal's round, the 24 seeds of the first CI run of bench model gave a mean offset of +60 uV, where the block's own 40-seed run (cmp_offset, no rshunt) gives -2 uV. The configuration's rshunt of 1e12 drains the hold nodes through the inner nodes of every device on them, and hold A waits 11 us for the strobe against 1 us for hold B (doc/notes/cal-rshunt-hold-droop.md). Typical, sample 1 read +55 uV with it and -8 uV without. model_cmp.sp now sets rshunt to 1e14, as cal_settle does, so the model carries the comparator's own offset and not the simulator's.
