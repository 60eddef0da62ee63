# Comparator: offset far above a quarter of the new step

## Symptom

Once the DAC step was made half the load pair's sigma or less, one step moves VREF_A - VREF_B by 1.24 mV at typical (1.20 mV slow, 1.42 mV fast), so the comparator may spend 0.31 mV on offset, noise, kickback and settling together. cmp_offset gives an offset sigma of 0.68 mV, and cmp_noise another 0.11 mV rms. The sum at 3 sigma is 2.5 mV, and even at 1 sigma it is 1.0 mV.

## Cause

The allowance is set by the pair, not by the comparator: the largest step the DAC may have is half of the pair's 3.4 mV sigma, so a quarter step can never exceed 0.43 mV. The StrongARM's offset is the VT mismatch of its 12 x 5u/5u pair and of its latch. Bringing 0.68 mV down to about 0.1 mV by area would take some 40 times the gate area, several times the 1.3 pF of each hold cap, and the kickback and charge sharing would grow with it.

## Fix

The offset is cancelled by an auto-zeroed preamplifier ahead of the StrongARM (cmp-offset-autozero.md). Hold B tracks during track A as well, so the preamplifier stores its offset while both holds see the same VREF, which needs no new port and no change to brr_cal. The offset sigma is 0.041 mV at typical (40 seeds), and the budget of doc/block_results.md closes at every corner.

The settling term was brought from 1.19 mV to 0.16 mV at the fast corner by longer tracks first (cal-settle-track-time.md), and then to 0.09 mV with 9-cycle tracks once the Miller cap was cut and a swap bus of the drawn core was shielded (core-miller-settling.md, layout-swap-bus-coupling.md).
