broadrailref offset_null: DC offset search on a copy with a planted load offset
.include header.spice
.include @CELLS@

.include @ROOT@/benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

* search as in benches/mc.sp
.include @ROOT@/benches/brr_search.spice

* KLU takes about a quarter off the operating point and the sweep on this size.
.options klu

.control
if search_steps > 63
  echo "code = $code"
  let swap_16 = 1000*(search_vref[32] - search_vref[33])
  echo "swap_16_mv = $&swap_16"
end
.endc
.end
