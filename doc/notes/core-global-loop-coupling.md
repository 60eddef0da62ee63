# Core: global loop eating the local loop's phase margin

## Symptom

The first loop-gain run of the three blocks alone (typical) gave the local loop 8 deg of phase margin and the global loop a peak of -0.2 dB, with MX at 4u/1u over a 4u/1u diode, K = 5.7 and no filter in the current amplifier. Replacing the current amplifier by an ideal 7.2 uA source in the same bench gave 81 deg, so the amplifier's path was the cause and not the Miller compensation.

## Cause

A rise of vref raises the chain current, and Q2 takes both the pair's differential signal and half of the tail's rise. MP6 copies that into isense, and the amplifier returns K times it into vref, which is positive feedback of about 8 Is per volt. Above the local loop's dominant pole x is tied to vref by the Miller cap, so the only thing that holds vref there is the transconductance of MX. With the diode in its source and 4u/1u devices in moderate inversion that was about 10 uS at 0.9 uA, less than the global path, and the node behaved like a negative conductance around the crossover.

## Fix

Three changes, each measured with the loop broken at the chain top and at isense, as benches/stability.sh now does on the whole reference:

| change | local phase margin | global peak |
|---|---|---|
| first cut | 8 deg | -0.2 dB |
| MX and its diode 40u/1u, in weak inversion | 29 deg | -1.8 dB |
| K from 5.7 to 7.43 (26 output units instead of 20) | 57 deg | -6.3 dB |
| 0.3 Mohm gate filter in the current amplifier | 84 deg | -13.3 dB |

A larger filter alone (2 Mohm) also fixed the margins at K = 5.7, but the amplifier then took some 80 us to reach K Is after power-up and the start-up could not hand over within 40 us. The higher K raises the excess in MX from 0.7 Is to about 2.5 Is and the rail current from about 10 uA to 12.6 uA at typical.

Note that the replica in the start-up must stay much stronger than its bleeder. With a replica too weak for the wider MX the inverter sat in its linear range, the injector was partly on, and the loop-gain run reported 85 deg through the start-up's own loop. That figure was wrong and was found by printing the start-up nodes in the operating point.

K is now 5.71 again, with a 0.6 Mohm filter instead of the higher K (doc/notes/amp-gain-filter.md).
