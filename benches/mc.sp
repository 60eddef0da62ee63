broadrailref mc: DC offset search on the reference, before and after calibration

.include benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

* constants for the .control section
Vnominal nominal 0 {vref_nominal}
Vband band 0 {band_pct}

.include benches/brr_search.spice

* KLU takes about a quarter off the operating point and the sweep on this size.
.options klu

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
