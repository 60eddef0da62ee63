# Whole circuit: hold caps drained by rshunt

## Symptom

In a transient of three search rounds on brr_top, ha and hb both fell by 25 uV/us while they were held. Hold A waits 9 us longer for the strobe than hold B, so the held difference read about 0.2 mV low, a sixth of a DAC step. cmp_droop on the comparator alone found 1 uV over 20 us.

## Cause

The top-level configuration sets rshunt=1e12 so that the DC sweeps converge. ngspice puts that resistor on every node, including the internal nodes of the kit's devices. Each hold node carries the gates of 12 input devices, a switch and a dummy, so it sees about 30 pA to ground instead of the 2 pA that one resistor would give.

## Fix

cal_settle sets rshunt to 1e14, with which the operating point still converges and the held nodes stay flat to 0.3 uV/us. The whole-circuit start-up and offset_null transients still run with the configuration's 1e12, so their searches read position A about 0.2 mV low. Raising rshunt in the [spice] section of the configuration would remove that.
