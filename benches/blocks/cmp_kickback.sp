* brr_comparator switch charge and kickback over eight calibration rounds

* Each round from start: track_a 0 to 9 us, swap and track_b 10 to 19 us, strobe
* 20 to 21 us, decision read at 22 us where the next round starts. The A/B
* difference d steps through +1, -1, -1, +1, +0.2, -0.2, -0.2, +0.2 mV so that each
* sign follows both earlier decisions. A second pass squeezes the round to 21 us,
* opens the next track_a 5 ns before the strobe falls, raises the strobe 5 ns early
* and lets track_b_hb trail track_b_h by 3 ns.
* The held A-B error is split over each pair of rounds of opposite sign. The part
* that keeps its sign is switch charge. The part that follows d is the share of
* the hb step that reaches ha through the gate-drain capacitance of the
* preamplifier, a gain loss that does not move the null.
.param period = 22u
.param start = 1u
.param edge = 2n
.param lead = 0
.param skew = 0

vd dsig 0 pwl(0 1m
+ {start + 1 * period - 0.1u} 1m {start + 1 * period - 0.1u + 1n} -1m
+ {start + 2 * period - 0.1u} -1m {start + 2 * period - 0.1u + 1n} -1m
+ {start + 3 * period - 0.1u} -1m {start + 3 * period - 0.1u + 1n} 1m
+ {start + 4 * period - 0.1u} 1m {start + 4 * period - 0.1u + 1n} 0.2m
+ {start + 5 * period - 0.1u} 0.2m {start + 5 * period - 0.1u + 1n} -0.2m
+ {start + 6 * period - 0.1u} -0.2m {start + 6 * period - 0.1u + 1n} -0.2m
+ {start + 7 * period - 0.1u} -0.2m {start + 7 * period - 0.1u + 1n} 0.2m)
vsel sel 0 pulse(0.5 -0.5 {start + 10u} 10n 10n {period - 10u - 20n} {period})
bvref vsrc 0 v = 2.4 + v(dsig) * v(sel)
rvref vsrc vref 1.5k
cvref vref 0 {cload}

vta ta 0 pulse(0 {vdd} {start - lead} {edge} {edge} {9u - edge} {period})
vtab tab 0 pulse({vdd} 0 {start - lead} {edge} {edge} {9u - edge} {period})
vtb tb 0 pulse(0 {vdd} {start + 10u - skew} {edge} {edge} {9u - edge} {period})
vtbb tbb 0 pulse({vdd} 0 {start + 10u} {edge} {edge} {9u - edge} {period})
vst st 0 pulse(0 {vdd} {start + 20u - lead} {edge} {edge} {1u - edge + lead} {period})
vstb stb 0 pulse({vdd} 0 {start + 20u - lead} {edge} {edge} {1u - edge + lead} {period})
rta ta track_a_h 2k
rtab tab track_a_hb 2k
rtb tb track_b_h 2k
rtbb tbb track_b_hb 2k
rst st strobe_h 2k
rstb stb strobe_hb 2k

vdd vdd 0 {vdd}
vmeter vref vref_pin 0
xdut vdd 0 vref_pin track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h brr_comparator
cdec decision_h 0 10f
bsplit split 0 v = abs(v(xdut.outa) - v(xdut.outb))
bcommon common 0 v = (v(xdut.outa) + v(xdut.outb)) / 2

* All three caps start empty, as after power-up, so the first track draws their full
* charge from VREF. Hold B tracks with hold A, so the first track B only moves it
* from VREF_A to VREF_B.
* see cmp_offset.sp for the gmin
.options reltol=1e-5 gmin=1e-15
.ic v(xdut.ha)=0 v(xdut.hb)=0 v(xdut.hl)=0

.control
let supply = @vdd[dc]
let half = supply / 2
let sign = vector(8)
let sign[0] = 1
let sign[1] = -1
let sign[2] = -1
let sign[3] = 1
let sign[4] = 1
let sign[5] = -1
let sign[6] = -1
let sign[7] = 1
let pass = 0
while pass < 2
  let round_period = 22e-6
  let lead_time = 0
  if pass = 1
    alterparam period = 21u
    alterparam lead = 5n
    alterparam skew = 3n
    reset
    let round_period = 21e-6
    let lead_time = 5e-9
  end
  let tstop = 1e-6 + 8 * round_period + 1.5e-6
  tran 2n $&tstop 0 50n
  meas tran first_a integ i(vmeter) from=0.9e-6 to=3e-6
  meas tran first_b integ i(vmeter) from=10.9e-6 to=13e-6
  let charge_a_max = 0
  let charge_b_max = 0
  let charge_diff_max = 0
  let kick_large_max = 0
  let kick_small_max = 0
  let delta = vector(8)
  let given = vector(8)
  let hold_error = vector(8)
  let applied = vector(8)
  let dip_max = 0
  let delay_max = 0
  let idle_max = 0
  let vref_kick_max = 0
  let wrong = 0
  let r = 0
  while r < 8
    let t0 = 1e-6 + r * round_period
    let ta_end = t0 + 8.9e-6
    let tb_end = t0 + 18.9e-6
    let tstrobe = t0 + 20e-6 - lead_time
    let tbefore = tstrobe - 10e-9
    let tread = t0 + 22e-6 - 10e-9 - lead_time
    let tidle0 = t0 + 11e-6
    let tidle1 = t0 + 18e-6
    let tnext = t0 + round_period - lead_time
    let tnext_end = tnext + 200e-9
    meas tran vref_a find v(vref) at=$&ta_end
    meas tran vref_b find v(vref) at=$&tb_end
    meas tran held_a find v(xdut.ha) at=$&tbefore
    meas tran held_b find v(xdut.hb) at=$&tbefore
    let onset = supply - 0.1
    meas tran t_split when v(common)=$&onset fall=1 from=$&tstrobe
    meas tran t_first when v(split)=$&half rise=1 from=$&tstrobe
    meas tran split_a find v(xdut.ha) at=$&t_split
    meas tran split_b find v(xdut.hb) at=$&t_split
    meas tran decided find v(decision_h) at=$&tread
    meas tran idle avg i(vdd) from=$&tidle0 to=$&tidle1
    let tpre = tnext - 10e-9
    meas tran vref_pre find v(vref) at=$&tpre
    meas tran vref_low min v(vref) from=$&tnext to=$&tnext_end
    meas tran vref_high max v(vref) from=$&tnext to=$&tnext_end
    let charge_a = abs(held_a - vref_a)
    let charge_b = abs(held_b - vref_b)
    let hold_error[r] = (held_a - vref_a) - (held_b - vref_b)
    let applied[r] = vref_a - vref_b
    let kick_diff = abs((split_a - split_b) - (held_a - held_b))
    let delta[r] = (split_a - split_b) - (held_a - held_b)
    let given[r] = held_a - held_b
    let dip = abs(split_a - held_a)
    let delay = t_first - tstrobe
    let vref_kick = max(abs(vref_low - vref_pre), abs(vref_high - vref_pre))
    if charge_a > charge_a_max
      let charge_a_max = charge_a
    end
    if charge_b > charge_b_max
      let charge_b_max = charge_b
    end
    if r < 4
      if kick_diff > kick_large_max
        let kick_large_max = kick_diff
      end
    else
      if kick_diff > kick_small_max
        let kick_small_max = kick_diff
      end
    end
    if dip > dip_max
      let dip_max = dip
    end
    if delay > delay_max
      let delay_max = delay
    end
    if abs(idle) > idle_max
      let idle_max = abs(idle)
    end
    if r < 7
      if vref_kick > vref_kick_max
        let vref_kick_max = vref_kick
      end
    end
    if (decided > half) ne (sign[r] > 0)
      let wrong = wrong + 1
    end
    let r = r + 1
  end
  let error_max = 0
  let gain_loss_max = 0
  let hold_loss_max = 0
  let r = 0
  while r < 8
    let error = abs(delta[r] + delta[r + 1]) / 2
    let gain_loss = (delta[r + 1] - delta[r]) / (given[r] - given[r + 1])
    if error > error_max
      let error_max = error
    end
    if gain_loss > gain_loss_max
      let gain_loss_max = gain_loss
    end
    let charge_diff = abs(hold_error[r] + hold_error[r + 1]) / 2
    if charge_diff > charge_diff_max
      let charge_diff_max = charge_diff
    end
    let hold_loss = (hold_error[r + 1] - hold_error[r]) / (applied[r] - applied[r + 1])
    if hold_loss > hold_loss_max
      let hold_loss_max = hold_loss
    end
    let r = r + 2
  end
  let kick_error_mv = 1000 * error_max
  let charge_a_mv = 1000 * charge_a_max
  let charge_b_mv = 1000 * charge_b_max
  let charge_diff_mv = 1000 * charge_diff_max
  let kick_large_mv = 1000 * kick_large_max
  let kick_small_mv = 1000 * kick_small_max
  let dip_mv = 1000 * dip_max
  let latch_delay_ns = 1e9 * delay_max
  let idle_ua = 1e6 * idle_max
  let vref_kick_mv = 1000 * vref_kick_max
  if pass = 0
    echo "switch_charge_a_mv = $&charge_a_mv"
    echo "switch_charge_b_mv = $&charge_b_mv"
    echo "switch_charge_diff_mv = $&charge_diff_mv"
    echo "kickback_diff_1mv_mv = $&kick_large_mv"
    echo "kickback_diff_0p2mv_mv = $&kick_small_mv"
    echo "kickback_error_mv = $&kick_error_mv"
    echo "kickback_attenuation = $&gain_loss_max"
    echo "hold_attenuation = $&hold_loss_max"
    echo "kickback_common_mv = $&dip_mv"
    echo "latch_delay_ns = $&latch_delay_ns"
    echo "idle_current_ua = $&idle_ua"
    echo "vref_disturbance_mv = $&vref_kick_mv"
    echo "wrong_decisions = $&wrong"
    let first_pc = 1e12 * max(first_a, first_b)
    echo "first_track_charge_pc = $&first_pc"
  else
    echo "skewed_switch_charge_diff_mv = $&charge_diff_mv"
    echo "skewed_kickback_diff_1mv_mv = $&kick_large_mv"
    echo "skewed_kickback_diff_0p2mv_mv = $&kick_small_mv"
    echo "skewed_kickback_error_mv = $&kick_error_mv"
    echo "skewed_vref_disturbance_mv = $&vref_kick_mv"
    echo "skewed_wrong_decisions = $&wrong"
  end
  destroy all
  let pass = pass + 1
end
.endc
.end
