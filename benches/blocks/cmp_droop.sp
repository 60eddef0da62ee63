* brr_comparator hold droop over 20 us

* Both caps track 2.4 V, then VREF steps 50 mV away in either direction while
* they hold, so the off switches see the largest drain-source voltage of a round.
vsel sel 0 pwl(0 0 11u 0 11.1u 1 31u 1 31.1u -1)
bvref vsrc 0 v = 2.4 + 0.05 * v(sel)
rvref vsrc vref 1.5k
cvref vref 0 {cload}

vta ta 0 pwl(0 0 1u 0 1.002u {vdd} 10u {vdd} 10.002u 0)
vtab tab 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 10u 0 10.002u {vdd})
vtb tb 0 pwl(0 0 1u 0 1.002u {vdd} 10u {vdd} 10.002u 0)
vtbb tbb 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 10u 0 10.002u {vdd})
vst strobe_h 0 0
vstb strobe_hb 0 {vdd}
rta ta track_a_h 2k
rtab tab track_a_hb 2k
rtb tb track_b_h 2k
rtbb tbb track_b_hb 2k

vdd vdd 0 {vdd}
xdut vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h brr_comparator
cdec decision_h 0 10f

* see cmp_offset.sp for the gmin
.options reltol=1e-5 gmin=1e-15
.ic v(xdut.ha)=2.4 v(xdut.hb)=2.4

.control
tran 5n 51u 0 100n
meas tran a0 find v(xdut.ha) at=11u
meas tran a1 find v(xdut.ha) at=31u
meas tran a2 find v(xdut.ha) at=51u
meas tran b0 find v(xdut.hb) at=11u
meas tran b1 find v(xdut.hb) at=31u
meas tran b2 find v(xdut.hb) at=51u

let droop_up_uv = 1e6 * max(abs(a1 - a0), abs(b1 - b0))
let droop_down_uv = 1e6 * max(abs(a2 - a1), abs(b2 - b1))
let droop_uv = max(droop_up_uv, droop_down_uv)
echo "droop_vref_above_uv = $&droop_up_uv"
echo "droop_vref_below_uv = $&droop_down_uv"
echo "droop_20us_uv = $&droop_uv"
let droop_a_uv = 1e6 * max(abs(a1 - a0), abs(a2 - a1))
let droop_b_uv = 1e6 * max(abs(b1 - b0), abs(b2 - b1))
echo "droop_a_20us_uv = $&droop_a_uv"
echo "droop_b_20us_uv = $&droop_b_uv"
.endc
.end
