# Start-up: bias_ok pulse on a rail that rises again

## Symptom

In the whole-circuit rail-off run at typical (benches/railoff.sp), bias_ok went high for 3.4 us in the middle of the second ramp, with vdd between 0.9 and 2.0 V and VREF near 0.1 to 0.5 V, then fell and rose again for good 0.4 us before the ramp ended. The first ramp of the same run shows no such pulse. ready stayed low, because brr_cal returns to its idle state as soon as bias_ok falls and the pulse is far shorter than its 32-cycle wait.

## Cause

When the rail falls, the cap from vdd to sense drags sense below ground, where the replica's drain junction holds it near -0.5 V. It is still near -0.46 V when the rail rises again after 100 us, so the cap lifts sense too little to turn the NOR's pull-down on, and bias_ok_h follows vdd until the injector has lifted vref. The block bench core_railoff shows the same with the three blocks alone.

## Fix

Not fixed. A larger sense cap (0.5 and 1 pF) only shortened the pulse. Feeding the NOR's pull-up from vref instead of vdd removed it, but then the DC operating point of the three blocks no longer converged at slow and the line sweep followed a wrong branch, so that change was dropped. The pulse is harmless to brr_cal as it stands. A controller that acts on the first rise of bias_ok would need it fixed.
