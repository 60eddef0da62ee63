* brr_reference on the DC testbench drive, trim code 32 and the offset search step
* The deck gives the rail source Vdd.
.include ../netlist/brr_reference.spice
.include brr_search_drive.spice
.include brr_nodeset.spice

Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}
Xdrive vdd 0 vdd_logic trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb track_a_h track_a_hb
+ track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb
+ brr_search_drive
Xtop vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb track_a_h track_a_hb
+ track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb
+ decision_h bias_ok_h brr_reference

* hold keepers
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
