# DC benches: the first point of a sweep falls back to gmin stepping

## Symptom

In the clean-clone CI run of a6df8ca, 80 of the 81 runs of bench mc fell back to dynamic gmin stepping on the first point of their offset search, and so did every fit run of bench model (two or three times each) and the slow-corner runs of psrr, line, headroom, gain and tempco. Only the typical corner at 3.3 V and 27 C converged directly. Run alone, one mc run at slow and 110 C took 16.9 s, of which the operating point took 14 s (1726 Newton iterations, against 72 at typical), and the 63 later points of the sweep about 2 s.

## Cause

Found by elimination on that mc run:

- The existing nodeset, the same nodeset with the exact values of the converged solution, and a nodeset on all 1875 node voltages all fail. So do itl1 = 500 and 3000.
- With every node voltage held at the converged solution through 1 ohm, plain Newton still fails. With the 616 npn13G2 removed from that circuit it converges in 19 iterations, and with any one group of them (Q1, Q2, Q3, Q4 or Q5) removed it still fails.
- One npn13G2 at Q1's bias (1.137, 0.825 and 0.471 V on collector, base and emitter from ideal sources, slow corner) fails plain Newton at 108 and 110 C and converges in 8 to 24 iterations at 0 to 105 C and at 112 and 120 C.

The kit's npn13G2 is VBIC, and on the first point of an analysis each device starts its junctions from a fixed guess, whatever the nodes hold. From there the internal collector node cycles at some temperatures and biases, and with 616 devices at least one does so almost everywhere. The internal nodes take no nodeset. Every later point of a sweep starts from the last solution without that guess, which is why the 63 search steps are cheap.

Also tried: source stepping alone (2408 iterations), the pseudo-transient operating point (it ends with the injector on, VREF 2.29 V), and other gmin factors (1085 to 1968 iterations, with no setting better on every run).

## Fix

Partial. The DC benches run on KLU, which takes 20 to 30% off each run, and the model's fit run takes its three rails in the search sweep and its two other temperatures in one temperature sweep, so each seed starts two analyses in place of three. Every DC run at slow still starts with gmin stepping. A temperature sweep or a rail sweep from a point that converges directly does not help, because the kit's corner sets at slow fail at every rail and temperature tried.
