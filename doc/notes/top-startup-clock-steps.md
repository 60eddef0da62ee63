# Start-up transient: 66 timepoints for every clock cycle

## Symptom

A 300 us start-up transient took 11 to 17 CPU-minutes, with 40,762 timepoints at typical. A step limit of 200 ns or 1 us in place of the 20 ns that tstep set gave the same count.

## Cause

Timepoints were dense all through the run, 66 in every microsecond, even with the reference settled and nothing happening in the controller. Each clock edge came from a pulse through a stdcell buffer, whose sharp output edge the step control resolved in steps of 50 ps, and then grew back over some 15 steps. The clock reaches only brr_cal in d_cosim.

## Fix

The clock is now a sine straight into the controller's adc_bridge, with a step limit of 100 ns, so that every half cycle is sampled beyond both thresholds of the bridge. We tried a digital d_osc clock too. It gave 2,582 timepoints for 100 us, but the Icarus shim then reported time reversals when a step was rejected, which voids the run. A pulse into the bridge with no buffer gave 4,958 timepoints for 100 us against 3,251 with the sine.

The same frozen netlist at typical, before and after: 40,762 and 7,251 timepoints, 658 and 108 CPU-s, ready at 150.51 and 150.34 us (the sine crosses mid-level 0.25 us earlier than the pulse did), settled at 29.87 and 29.81 us, code 15 in both, VREF 2.35563 V in both, rail current 15.91 uA in both.
