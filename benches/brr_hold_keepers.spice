* hold keepers of brr_reference's comparator, instance xtop, for the state after ready
* Once the holds open, the hold nodes and the latch gates keep the charge they
* had, which a DC solution cannot. Left with only leakage they float, and at the
* fast corner the operating point and the sweeps lose the circuit's solution. Each
* node is kept at the level it holds through 10 Gohm, which is out of the way in
* the ac sweeps above a few hertz and shorted by the switches while they track.
Rkeep_a xtop.xcmp.ha vref 1e10
Rkeep_b xtop.xcmp.hb vref 1e10
Rkeep_l xtop.xcmp.hl vref 1e10
Rkeep_p xtop.xcmp.gp xtop.xcmp.cm 1e10
Rkeep_q xtop.xcmp.gq xtop.xcmp.cm 1e10
