# Core: slow local loop after each swap

## Symptom

With the 5 pF Miller cap, x and VREF recovered from each swap with a time constant near 4.5 us, so 10-cycle tracks left about a tenth of the swap transient in the held samples. The start-up bench showed VREF still moving by 0.3 to 0.6 mV/us as the holds opened, and the typical run held A 0.5 mV high and B 0.9 mV low.

## Cause

The stability bench put the local loop's crossover at 35 kHz with 76 degrees of margin. The margin was far more than the loop needs, and the crossover sets how fast VREF follows a swap.

## Fix

The Miller cap is 1.7 pF (34u x 34u). On the schematic the crossover moves to 73 to 106 kHz with 60 to 67 degrees of margin, and the global loop to -10.5 dB or lower. 2.5 pF gave 69 degrees and 1.2 pF 52 degrees, so 1.7 pF keeps a wide margin for the extracted wiring. The tracks shorten to 9 cycles and the wait to 40 cycles.

The start-up overshoots more with the smaller cap, because x no longer rides up with VREF through it. At typical and 110 C VREF reaches 2.51 V at 20 us, and the headroom detector holds bias_ok low until it comes back, so ready comes about 10 us later there than with 5 pF. With the shorter rounds ready still comes 5 to 16 us sooner than before, at 184 us at the latest (slow corner, 110 C, extracted core).
