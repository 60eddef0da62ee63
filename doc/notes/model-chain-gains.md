# Model: gains of the chain taken at one temperature

## Symptom

The first fit took the chain's gains from node voltages at the run's temperature: 2.31 for the VBE term and 16.9 for the PTAT term at typical, 27 C. With those, the model's VREF at 110 C was about 15 mV below the transistors'. A least-squares fit of both gains through 27, 68.5 and 110 C left 0.77 mV at 27 C, and the model's VREF at the transistors' code was 0.75 to 1.0 mV off at every corner.

A change of the voltage across R1 moved VREF by 18.4 times as much, not 16.9 times. The chain current follows that change, and the VBEs follow the current, which accounts for about 1.1 of the difference (2.3 VT over the 55 mV across R1).

## Fix

The model gives the offset its own gain, OFFSET_GAIN. It is the slope of VREF against the voltage across R1 through codes 0, 16 and 31 in both swap positions. Both positions lie on one line within 0.1 mV. VBE_MULT and PTAT_GAIN are fitted together on VREF at code 16. The fitted line passes through the run's own temperature, where the model is compared, and its slope comes from the two other temperatures. The pair comes out near 2.19 and 18.3. These are effective values, and the model's VREF at the transistors' code now agrees within 0.05 mV at typical (make model, 8 seeds).

The search in benches/model_fit.sp leaves the drive at its final code. The rail and temperature sweep first ran there, so it is now put back to code 16 before that sweep.
