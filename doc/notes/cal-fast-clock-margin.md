# Calibration: no timing margin at a 1.25 MHz clock

## Symptom

With brr_cal's clock at 1.25 MHz (a 32 us wait and 7.2 us tracks), the first round read VREF_A - VREF_B at code 16 as +4.43 mV where the DC search gives -0.63 mV. A copy of the core with one lb unit widened by 1.5% ended at code 16 against 12 from the DC search and 12 from the same transient at 1 MHz. The four planted cases of offset_null (DC codes 24, 30, 8 and 3) ended within one step at both clocks, because at the trial code 16 they sit 10 to 18 mV from the null, so the bench did not show the miss.

| planted offset | DC code | 1 MHz | 1.25 MHz |
|---|---|---|---|
| la x1.05 (a_quarter) | 24 | 24 | 24 |
| la x1.08 (a_half) | 30 | 30 | 30 |
| lb x1.04 (b_quarter) | 8 | 7 | 7 |
| lb x1.065 (b_half) | 3 | 3 | 3 |
| lb x1.025 | 10 | | 10 |
| lb x1.015 | 12 | 12 | 16 |

All at typical on the extracted core and the circuit of commit 7691a6d, the first four rows from the offset_null bench and the last two from the same decks run by hand.

## Cause

Code 16 is what the search gives when the first round keeps the MSB wrongly and every later round drops its bit. With a DC code of 12, VREF_A - VREF_B at the trial code is -4.1 mV, so the held difference of round 1 was off by more than that. Round 1 came while VREF was still coming back from the start-up's overshoot (doc/notes/startup-overshoot-handover.md) and still following the injector's fade. VREF lags a fading injector by a few millivolts, because x has to walk down to take the injector's current off MX and the amplifier needs an error to move it. When the fade ends VREF comes back, and with the 0.5u/200u pull-up on the injector's gate the fade ended up to 50 us after bias_ok, so hold A and hold B of round 1 saw different parts of that return. In the block bench top_ramp, VREF was still 1.6 to 16.0 mV from its settled value 40 us after bias_ok.

With the new start-up alone the whole-circuit start-up at slow and 0 C still showed VREF moving by 1.47 mV/us as hold A opened in round 1 at 1 MHz. A pull-up of 0.5u/100u ended the fade sooner but let MX cut off at 3.3 V before K Is had built up, so the injector came back on and VREF went 6% over in the middle of the wait. 0.5u/50u made bias_ok_h pulse early in the ramp at the fast corner.

## Fix

The start-up of doc/notes/startup-overshoot-handover.md, and a 0.5u/140u pull-up on the injector's gate, so the fade ends about 30 us after bias_ok. The wait and the tracks of brr_cal are unchanged. 40 us after bias_ok VREF is now within 0.04 to 6.5 mV of its settled value (top_ramp at the three corners, 2.97 V at 0 and 110 C and the corner's own rail, extracted core).

offset_null now runs a fifth case, b_near (lb x1.015), at both clocks, and prints code_gap_fast_clock_steps for row offset_null_fast_clock.
