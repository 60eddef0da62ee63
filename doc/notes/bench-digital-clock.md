# Benches: a digital clock for brr_cal in d_cosim

## Symptom

The whole-circuit transients hold every step to 100 ns, so that the sine clock into the controller's bridge is sampled past both thresholds in each half cycle. In the typical start-up run that floor alone gives 2350 of the 5766 accepted timepoints.

## What was tried

The sine and its bridge were replaced by an XSPICE d_osc at 1 MHz straight into the controller, and the step limit raised to 1 us. Run alone, the typical start-up took 144 s in place of 183 s, with the same code, VREF and rail current. But ngspice printed "time reversal in Icarus Shim VPI" 32 times in that run and 43 times with a 2 us limit. Each time the analog step that lands on a clock edge is rejected after brr_cal has already run to the edge, and the Icarus side cannot go back. A run that prints an error is void in signoff, and the controller's state would no longer be trusted either.

## Fix

None kept. The benches keep the sine clock and the 100 ns step limit. The transients end once their figures are taken instead (25 us after ready in startup, 2 us after the second ready in railoff, 2 us after bias_ok in the model's start-up run).
