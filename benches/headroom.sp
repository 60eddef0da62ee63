broadrailref headroom: bipolar VCE at the calibrated operating point

.include benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

.include benches/brr_search.spice

.control
* collector-emitter voltage of each bipolar group at the final code
let at = index_final
let vce = vector(5)
let vce[0] = v(xtop.x)[at] - v(xtop.xcore.tail)[at]
let vce[1] = v(xtop.lg)[at] - v(xtop.xcore.tail)[at]
let vce[2] = v(xtop.xcore.tail)[at]
let vce[3] = v(xtop.xcore.n4)[at]
let vce[4] = v(vref)[at] - v(xtop.xcore.e5)[at]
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
