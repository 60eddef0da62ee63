# Comparator: hold B step reaching hold A through the preamplifier

## Symptom

Once the preamplifier was in place, cmp_kickback at typical read a switch-charge difference of 0.093 mV between the holds, thirty times the figure of the bare StrongARM. With the same netlist and no mismatch, cmp_offset put the null at 0.001 mV, one step of its bisection, and every 0.2 mV decision of cmp_kickback was right.

## Cause

The error on ha followed the sign of the A/B difference d. When hb moves from VREF_A to VREF_B at the start of track B, the preamplifier drains move by about half its gain times that step, in opposite directions. The drain of the A side pulls ha along through the gate-drain capacitance of the A devices, about 7.7% of the hb step at every corner. This is a gain loss of the held difference and does not move the point where the decision changes sign. The bench took the largest A/B error of a single round, so it counted the gain loss of the 1 mV rounds as switch charge.

## Fix

cmp_kickback now splits the held A/B error over each pair of rounds of opposite sign. The part that keeps its sign is reported as switch_charge_diff_mv, and the part that follows d as hold_attenuation. The switch charge difference is then 0.016 mV at typical, 0.028 mV at slow and 0.005 mV at fast, and hold_attenuation is 0.074 to 0.077. Even these figures are pessimistic, because they still carry a small even-order part of the gain loss. At the null itself cmp_offset (no mismatch, typical) finds both holds 36 uV below VREF, with no difference between them. A cascode on the preamplifier would remove the coupling, but the gain loss costs nothing in a null search, so it was left out.
