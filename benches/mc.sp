broadrailref mc: DC offset search on the reference, before and after calibration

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

* constants for the .control section
Vnominal nominal 0 {vref_nominal}
Vband band 0 {band_pct}

.include benches/brr_search.spice

.control
* reset code 16 is step 32, the final code step 2 x code
let vbefore = search_vref[32]
let swap_before = 1000*(search_vref[32] - search_vref[33])
let vafter = search_vref[entry_final]
let entry_final_b = entry_final + 1
let swap_after = 1000*(vafter - search_vref[entry_final_b])

let error = 100*(vafter - v(nominal)[0])/v(nominal)[0]
let band = v(band)[0]
let inside = 0
if abs(error) <= band
  let inside = 1
end
echo "vref_before_v = $&vbefore"
echo "vref_after_v = $&vafter"
echo "code = $code"
echo "swap_before_mv = $&swap_before"
echo "swap_after_mv = $&swap_after"
echo "error_pct = $&error"
echo "within_band = $&inside"
.endc
.end
