# Start-up: operating points with the injector on

## Symptom

The first 40-seed run of benches/gain.sp at slow gave three seeds (9, 14 and 21) with 7 to 10 Is in MX, about 20 uA from the rail and K up to 6.9, against 0.45 to 0.94 Is and about 8.5 uA for the other 37.

## Cause

For these seeds gmin and source stepping ended on a point that is no equilibrium. The injector gate sat at about 0.7 V with the injector on, although sense was low and the gate's pull-up carried about 0.1 uA that nothing took away. A transient from that point turns the injector off within 20 us and ends on the normal operating point (seed 21: 0.75 Is in MX, 8.9 uA). The operating point of these seeds is fragile. A later run of the same deck stopped on seed 21 with "Transient op failed", and the run after that converged on every seed without help.

## Fix

benches/gain.sp checks the injector after the operating point. When it carries more than 5% of Is, the run goes on with a 150 us transient and every figure is taken at its end, and the run log says so. A seed whose operating point fails outright still gives no figure.
