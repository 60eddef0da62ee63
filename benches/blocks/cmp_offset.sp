* brr_comparator input offset by bisection on the held difference

* VREF source: A level until the swap, B level after, through the loop output impedance
vdset dset 0 0
vsel sel 0 pwl(0 0.5 11u 0.5 11.1u -0.5)
bvref vsrc 0 v = 2.4 + v(dset) * v(sel)
rvref vsrc vref 1.5k
cvref vref 0 {cload}

* controls from level-shifter-like drivers
* Both tracks are high from the start, as in the wait before round 1. The round
* starts at 1 us: track_a to 10 us, swap at 11 us, track_b 11 to 20 us, strobe 21
* to 22 us, and the decision is read 0.5 us into the strobe.
vta ta 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
vtab tab 0 pwl(0 0 10u 0 10.002u {vdd})
vtb tb 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 11u 0 11.002u {vdd} 20u {vdd} 20.002u 0)
vtbb tbb 0 pwl(0 0 1u 0 1.002u {vdd} 11u {vdd} 11.002u 0 20u 0 20.002u {vdd})
vst st 0 pwl(0 0 21u 0 21.002u {vdd} 22u {vdd} 22.002u 0)
vstb stb 0 pwl(0 {vdd} 21u {vdd} 21.002u 0 22u 0 22.002u {vdd})
rta ta track_a_h 2k
rtab tab track_a_hb 2k
rtb tb track_b_h 2k
rtbb tbb track_b_hb 2k
rst st strobe_h 2k
rstb stb strobe_hb 2k

vdd vdd 0 {vdd}
xdut vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h brr_comparator
* next stage, a level-down input
cdec decision_h 0 10f

* The default gmin of 1e-12 across every junction drains about 20 pA from each
* hold node, a simulator artefact that reads as 0.1 mV of offset, so it is lowered.
.options reltol=1e-5 gmin=1e-15
.ic v(xdut.ha)=2.4 v(xdut.hb)=2.4

.control
let supply = @vdd[dc]
let lo = -8e-3
let hi = 8e-3
let k = 0
while k < 13
  let mid = (lo + hi) / 2
  alter vdset dc = $&mid
  tran 5n 21.5u 0 20n
  let dec = decision_h[length(decision_h) - 1]
  if dec > supply / 2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let offset_mv = 1000 * (lo + hi) / 2
echo "offset_mv = $&offset_mv"

* hold steps at the null, VREF taken 50 ns before each hold opens
let mid = (lo + hi) / 2
alter vdset dc = $&mid
tran 5n 21.5u 0 20n
meas tran vref_a find v(vref) at=9.95u
meas tran vref_b find v(vref) at=19.95u
meas tran held_a find v(xdut.ha) at=20.99u
meas tran held_b find v(xdut.hb) at=20.99u
let step_a_uv = 1e6 * (held_a - vref_a)
let step_b_uv = 1e6 * (held_b - vref_b)
echo "hold_step_a_uv = $&step_a_uv"
echo "hold_step_b_uv = $&step_b_uv"
.endc
.end
