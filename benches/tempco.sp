broadrailref tempco: box-method temperature coefficient after calibration

.include benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

.include benches/brr_search.spice

.control
* temperature sweep at the calibrated code
dc temp 0 110 5
wrdata tempco.txt v(vref)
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
