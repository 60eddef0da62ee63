# Current amplifier: K back to 5.7 with a larger gate filter

## Symptom

With K brought back from 7.43 to 5.71 (20 output units instead of 26) and the 0.3 Mohm gate filter kept, the stability bench gave 57.6 degrees of local phase margin and a global loop peak of -5.4 dB at typical, so stability_global failed.

## Cause

The same coupling as in core-global-loop-coupling.md. The lower K leaves MX with about 0.7 Is instead of 2.5 Is, so its transconductance holds vref less firmly against K times the pair signal that arrives through Is, and the filter pole near 30 kHz is not low enough.

## Fix

The filter grows to six 0.5u/200u rppd strips, about 0.6 Mohm, which puts its pole near 20 kHz. Loop gains at typical, from the whole reference with the loop broken at the chain top and at isense:

| filter | local phase margin | global peak |
|---|---|---|
| 0.3 Mohm | 57.6 deg | -5.4 dB |
| 0.6 Mohm | 77.6 deg | -8.7 dB |
| 1.0 Mohm | 87.7 deg | -12.0 dB |
| 1.5 Mohm | 87.8 deg | -14.8 dB |

At 0.6 Mohm the worst corner is slow with 74.8 deg and -7.9 dB. We did not take the 1 Mohm filter, because the larger the filter the later K Is reaches its final value after power-up. In weak inversion the output current only comes within the 12% that MX has to spare once the mirror gate is within about 5 mV of its final value, which takes about five time constants of the filter.

The price is a slower start-up. With the injector fading over about 40 us (its pull-up is now 0.5u/200u), the three blocks alone settle within 0.5% by 41 to 64 us after a 10 us ramp to 2.97 V at 0 and 110 C, against 29 to 34 us before. While MX's current falls through the hand-over, x slews through the Miller cap and the pair must carry that current, so VREF is a few mV off until the hand-over ends. The calibration starts about 44 us after the ramp, in the middle of this. The whole-circuit start-up (benches/startup.sp) ends at code 15 or 16 (16 in five of the nine runs), where the DC search picks 15 at every corner, and VREF after ready is within -0.74 to +0.42% of the nominal.
