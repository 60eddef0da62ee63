broadrailref core: VREF at the operating point, brr_core from its layout

.include netlist/brr_reference.spice
.include netlist/brr_startup.spice
.include netlist/brr_current_amp.spice
.include netlist/brr_offset_dac.spice
.include netlist/brr_comparator.spice
.include netlist/brr_level_up.spice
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

.control
* trim code 32, DAC code 16, swap low
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
