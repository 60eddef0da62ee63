broadrailref headroom: bipolar VCE at the operating point after calibration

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
op
let points = 0
let points = length(v(vref))
if points ne 1
  echo "Error: no operating point after ready"
  quit 1
end

* collector-emitter voltage of each bipolar group
let vce = vector(5)
let vce[0] = v(xtop.x) - v(xtop.xcore.tail)
let vce[1] = v(xtop.lg) - v(xtop.xcore.tail)
let vce[2] = v(xtop.xcore.tail)
let vce[3] = v(xtop.xcore.n4)
let vce[4] = v(vref) - v(xtop.xcore.e5)
let vce_max = vecmax(vce)
let vce_q1 = vce[0]
let vce_q2 = vce[1]
let vce_q3 = vce[2]
let vce_q4 = vce[3]
let vce_q5 = vce[4]
echo "code = $code"
echo "vce_q1_min_v = $&vce_q1"
echo "vce_q2_v = $&vce_q2"
echo "vce_q3_v = $&vce_q3"
echo "vce_q4_v = $&vce_q4"
echo "vce_q5_v = $&vce_q5"
echo "vce_max_v = $&vce_max"
.endc
.end
