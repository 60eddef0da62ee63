broadrailref offset_null: DC offset search on a copy with a planted load offset
.include header.spice
.include @CELLS@
.include @ROOT@/netlist/brr_reference.spice
.include @ROOT@/benches/brr_search_drive.spice
.include @ROOT@/benches/brr_nodeset.spice

Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}
Xdrive vdd 0 vdd_logic trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb track_a_h track_a_hb
+ track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb
+ brr_search_drive
Xtop vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb track_a_h track_a_hb
+ track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb
+ decision_h bias_ok_h brr_reference

* search as in benches/mc.sp
.include @ROOT@/benches/brr_search.spice

.control
if search_steps > 63
  echo "code = $code"
  let swap_16 = 1000*(search_vref[32] - search_vref[33])
  echo "swap_16_mv = $&swap_16"
end
.endc
.end
