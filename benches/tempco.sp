broadrailref tempco: box-method temperature coefficient after calibration

.include netlist/brr_reference.spice
.include benches/brr_search_drive.spice
.include benches/brr_nodeset.spice

Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}
Xdrive vdd 0 vdd_logic trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb track_a_h track_a_hb
+ track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb
+ brr_search_drive
Xtop vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb track_a_h track_a_hb
+ track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb
+ decision_h bias_ok_h brr_reference


.include benches/brr_search.spice

.control
* temperature sweep at the calibrated code
dc temp 0 110 5
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let vmean = mean(v(vref))
let tc = 1e6*(vmax - vmin)/(vmean*110)
echo "code = $code"
echo "vref_min_v = $&vmin"
echo "vref_max_v = $&vmax"
echo "tc_ppm = $&tc"
.endc
.end
