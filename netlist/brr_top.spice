* broadrailref top level
.include brr_reference.spice

.subckt brr_top vdd vss vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5
+ swap track_a track_b strobe dac0 dac1 dac2 dac3 dac4 decision bias_ok

* calibration control up-shifters
Xup_swap vdd vdd_logic vss swap swap_h swap_hb brr_level_up
Xup_track_a vdd vdd_logic vss track_a track_a_h track_a_hb brr_level_up
Xup_track_b vdd vdd_logic vss track_b track_b_h track_b_hb brr_level_up
Xup_strobe vdd vdd_logic vss strobe strobe_h strobe_hb brr_level_up
Xup_dac0 vdd vdd_logic vss dac0 d0_h d0_hb brr_level_up
Xup_dac1 vdd vdd_logic vss dac1 d1_h d1_hb brr_level_up
Xup_dac2 vdd vdd_logic vss dac2 d2_h d2_hb brr_level_up
Xup_dac3 vdd vdd_logic vss dac3 d3_h d3_hb brr_level_up
Xup_dac4 vdd vdd_logic vss dac4 d4_h d4_hb brr_level_up

* reference
Xref vdd vss vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb
+ track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h
+ d0_hb d1_hb d2_hb d3_hb d4_hb decision_h bias_ok_h brr_reference

* down-shifters
Xdown_decision vdd_logic vss decision_h decision brr_level_down
Xdown_bias_ok vdd_logic vss bias_ok_h bias_ok brr_level_down
.ends brr_top
