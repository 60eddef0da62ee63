* broadrailref reference with its trim shifters, calibration controls on the 3.3 V side
.subckt brr_reference vdd vss vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb
+ track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h
+ d0_hb d1_hb d2_hb d3_hb d4_hb decision_h bias_ok_h

* trim code up-shifters
Xup_trim0 vdd vdd_logic vss trim0 t0_h t0_hb brr_level_up
Xup_trim1 vdd vdd_logic vss trim1 t1_h t1_hb brr_level_up
Xup_trim2 vdd vdd_logic vss trim2 t2_h t2_hb brr_level_up
Xup_trim3 vdd vdd_logic vss trim3 t3_h t3_hb brr_level_up
Xup_trim4 vdd vdd_logic vss trim4 t4_h t4_hb brr_level_up
Xup_trim5 vdd vdd_logic vss trim5 t5_h t5_hb brr_level_up

* reference loop
Xstartup vdd vss vref x bias_ok_h brr_startup
Xamp vdd vss isense vref brr_current_amp
Xcore vref vref vss isense x lg la lb swap_h swap_hb
+ t0_hb t1_hb t2_hb t3_hb t4_hb t5_hb brr_core
* A high DAC bit steers its finger to load B. A higher code then lowers VREF with
* load A as the diode against VREF with load B, which is the sense the search keeps.
Xdac vref lg lb la d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb vss brr_offset_dac

* position comparator
Xcmp vdd vss vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h
+ brr_comparator

* estimated wire loads of the 3.3 V control nets
cw_t0_hb t0_hb vss 10f
cw_t1_hb t1_hb vss 10f
cw_t2_hb t2_hb vss 10f
cw_t3_hb t3_hb vss 10f
cw_t4_hb t4_hb vss 10f
cw_t5_hb t5_hb vss 10f
cw_swap_h swap_h vss 10f
cw_swap_hb swap_hb vss 10f
cw_track_a_hb track_a_hb vss 10f
cw_track_b_hb track_b_hb vss 10f
cw_strobe_h strobe_h vss 10f
cw_d0_h d0_h vss 10f
cw_d1_h d1_h vss 10f
cw_d2_h d2_h vss 10f
cw_d3_h d3_h vss 10f
cw_d4_h d4_h vss 10f
cw_d0_hb d0_hb vss 10f
cw_d1_hb d1_hb vss 10f
cw_d2_hb d2_hb vss 10f
cw_d3_hb d3_hb vss 10f
cw_d4_hb d4_hb vss 10f
cw_decision_h decision_h vss 10f
cw_bias_ok_h bias_ok_h vss 10f
.ends brr_reference
