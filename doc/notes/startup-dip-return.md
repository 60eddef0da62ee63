# Start-up: VREF overshoot on the return from a rail dip

## Symptom

Bench dip (benches/dip.sp) starts brr_reference at its operating point with the controls that brr_cal sets as soon as bias_ok falls (trim 32, DAC 16, swap low, both holds tracking), dips the rail to 2.0 V for 20 us with 2 us edges and takes the largest VREF over its value before the dip. Row dip_overshoot allows 5%. On the schematic reference with the extracted core it gives 5.82% at typical, 3.53% at slow and 9.20% at fast (3.63 V, 110 C).

## Cause

During the dip VREF follows the rail down to about 1.89 V and the amplifier drives x down to the start-up's floor, so MX stops and the replica lets sense rise. The injector's gate reaches vss about 10 us into the dip and stays there. When the rail comes back in 2 us the injector is fully on with 1.75 V across it, and the rail current goes from 22 to 51 uA at fast. VREF rises from 1.88 to 2.55 V in about 2.5 us, faster than the amplifier lifts x, and peaks about 1 us after the rail is back, while bias_ok_h is still low. The output mirror's gate follows the rail through the dip, so K Is comes back with it and adds to the injector.

## Attempts

Each was run on bench dip at the corner named, on a copy of brr_startup.

| change | dip at fast | other corners | kept |
|---|---|---|---|
| injector source resistor 3x (162 kohm) | 4.42% | 2.71% typical, 2.16% slow | no: ready at 213.4 us at slow, 2.97 V, 110 C (193.4 us before), and at 188.4 us at fast |
| gate cap to vdd and a 0.5u/40u pull-down, so that a fast rise of the rail lifts the gate | 5.98% | not run | no |
| injector held off while the headroom detector is tripped | 8.62% | not run | no |
| injector gate from a diode-connected copy of the injector with a 260 kohm bias branch, about 9 uA at 3.63 V | 11.5% | not run | no |

The first shows that the injector's strength on the return sets the overshoot, and that the same strength also sets how soon bias_ok rises at power-up, where slow, 2.97 V and 110 C has only 6.6 us to spare against the 200 us row. A fix must weaken the injector on a return without delaying the power-up.

## Status

Not fixed. dip_overshoot stays in signoff/pending with the figures above. One way still to try is an injector whose strength follows the rail's slope, strong on a 10 us ramp from 0 V and held back while the rail comes back from a dip, with the brown-out of finding 3 run again on it.
