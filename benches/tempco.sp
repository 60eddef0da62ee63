broadrailref tempco: box-method temperature coefficient after calibration

.include benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

.include benches/brr_search.spice

* KLU takes about a quarter off the operating point and the sweep on this size.
.options klu

.control
if search_steps < 64
  quit 1
end

* after ready: final code, both holds open
alter v.xdrive.vtrack dc = 0
dc temp 0 110 5
let points = 0
let points = length(v(vref))
if points ne 23
  echo "Error: the temperature sweep after ready gave $&points of 23 points"
  quit 1
end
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
