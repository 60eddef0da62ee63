# Comparator: offset far above a quarter of the new step

## Symptom

Once the DAC step was made half the load pair's sigma or less, one step moves VREF_A - VREF_B by 1.24 mV at typical (1.20 mV slow, 1.42 mV fast), so the comparator may spend 0.31 mV on offset, noise, kickback and settling together. cmp_offset gives an offset sigma of 0.68 mV, and cmp_noise another 0.11 mV rms. The sum at 3 sigma is 2.5 mV, and even at 1 sigma it is 1.0 mV.

## Cause

The allowance is set by the pair, not by the comparator: the largest step the DAC may have is half of the pair's 3.4 mV sigma, so a quarter step can never exceed 0.43 mV. The StrongARM's offset is the VT mismatch of its 12 x 5u/5u pair and of its latch. Bringing 0.68 mV down to about 0.1 mV by area would take some 40 times the gate area, several times the 1.3 pF of each hold cap, and the kickback and charge sharing would grow with it.

## Fix

Not fixed yet. The offset has to be cancelled rather than shrunk. Two ways were looked at:

- An auto-zeroed preamplifier in front of the latch, which stores its own offset while hold A tracks and amplifies the change to position B. track_a_h and track_b_h, unused inside the block today, give it the phases without a new port.
- A second, chopped search with the roles of the hold caps exchanged, and the mean of both codes. With 26-cycle rounds ten rounds take 260 us, far beyond the 200 us start-up limit, so this only fits if VREF recovers from a swap in about a third of the present 4 us.

The settling term (cal_settle) was brought from 1.19 mV to 0.16 mV at the fast corner by 11-cycle tracks (cal-settle-track-time.md).
