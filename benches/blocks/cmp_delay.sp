* brr_comparator decision delay, from strobe_h to decision_h

* Rounds as in cmp_kickback.sp. The sign alternates so that decision_h toggles
* every round, at 1, 0.2 and 0.02 mV each way, after a first round that sets
* the latch.
.param period = 22u
.param start = 1u
.param edge = 2n

vd dsig 0 pwl(0 1m
+ {start + 1 * period - 0.1u} 1m {start + 1 * period - 0.1u + 1n} -1m
+ {start + 2 * period - 0.1u} -1m {start + 2 * period - 0.1u + 1n} 1m
+ {start + 3 * period - 0.1u} 1m {start + 3 * period - 0.1u + 1n} -0.2m
+ {start + 4 * period - 0.1u} -0.2m {start + 4 * period - 0.1u + 1n} 0.2m
+ {start + 5 * period - 0.1u} 0.2m {start + 5 * period - 0.1u + 1n} -0.02m
+ {start + 6 * period - 0.1u} -0.02m {start + 6 * period - 0.1u + 1n} 0.02m)
vsel sel 0 pulse(0.5 -0.5 {start + 10u} 10n 10n {period - 10u - 20n} {period})
bvref vsrc 0 v = 2.4 + v(dsig) * v(sel)
rvref vsrc vref 1.5k
cvref vref 0 {cload}

vta ta 0 pulse(0 {vdd} {start} {edge} {edge} {9u - edge} {period})
vtab tab 0 pulse({vdd} 0 {start} {edge} {edge} {9u - edge} {period})
vtb tb 0 pulse(0 {vdd} {start + 10u} {edge} {edge} {9u - edge} {period})
vtbb tbb 0 pulse({vdd} 0 {start + 10u} {edge} {edge} {9u - edge} {period})
vst st 0 pulse(0 {vdd} {start + 20u} {edge} {edge} {1u - edge} {period})
vstb stb 0 pulse({vdd} 0 {start + 20u} {edge} {edge} {1u - edge} {period})
rta ta track_a_h 2k
rtab tab track_a_hb 2k
rtb tb track_b_h 2k
rtbb tbb track_b_hb 2k
rst st strobe_h 2k
rstb stb strobe_hb 2k

vdd vdd 0 {vdd}
xdut vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h brr_comparator
cdec decision_h 0 10f

* see cmp_offset.sp for the gmin
.options reltol=1e-5 gmin=1e-15
.ic v(xdut.ha)=2.4 v(xdut.hb)=2.4

.control
let supply = @vdd[dc]
let half = supply / 2
tran 2n 156u 0 50n
let delay = vector(6)
let r = 0
while r < 6
  let tstrobe = 1e-6 + (r + 1) * 22e-6 + 20e-6
  let tend = tstrobe + 1e-6
  meas tran t_strobe when v(strobe_h)=$&half rise=1 from=$&tstrobe
  if r - 2 * floor(r / 2) = 1
    meas tran t_decision when v(decision_h)=$&half rise=1 from=$&tstrobe to=$&tend
  else
    meas tran t_decision when v(decision_h)=$&half fall=1 from=$&tstrobe to=$&tend
  end
  let delay[r] = t_decision - t_strobe
  let r = r + 1
end
meas tran idle avg i(vdd) from=34e-6 to=41e-6

* auto-zero must end after both holds have opened
meas tran t_hold when v(track_a_hb)=$&half rise=1 from=30e-6
meas tran t_zero when v(xdut.zero_hb)=$&half rise=1 from=30e-6
let zero_lag_ns = 1e9 * (t_zero - t_hold)
echo "autozero_lag_ns = $&zero_lag_ns"
let delay_1mv_ns = 1e9 * max(delay[0], delay[1])
let delay_0p2mv_ns = 1e9 * max(delay[2], delay[3])
let delay_0p02mv_ns = 1e9 * max(delay[4], delay[5])
let idle_ua = 1e6 * abs(idle)
echo "decision_delay_1mv_ns = $&delay_1mv_ns"
echo "decision_delay_0p2mv_ns = $&delay_0p2mv_ns"
echo "decision_delay_0p02mv_ns = $&delay_0p02mv_ns"
echo "idle_current_ua = $&idle_ua"
.endc
.end
