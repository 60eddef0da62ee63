* held VREF of both load positions against DC, three search rounds on the whole circuit

.include netlist/brr_top.spice
.include benches/brr_nodeset.spice

* round timing of brr_cal: swap low and the new code at the round start, hold A
* opens tr later, swap high one cycle after that, hold B opens tr after the swap,
* strobe one cycle later, next round 2 tr + 4 us after the last
.param tr = 9u
.param r1 = 1u
.param r2 = {r1 + 2*tr + 4u}
.param r3 = {r2 + 2*tr + 4u}
.param ta1 = {r1 + tr}
.param tb1 = {r1 + 2*tr + 1u}
.param ta2 = {r2 + tr}
.param tb2 = {r2 + 2*tr + 1u}
.param ta3 = {r3 + tr}
.param tb3 = {r3 + 2*tr + 1u}
.param e = 2n

Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd_logic}

* Each control is its round waveform while vmode is 1 and a DC level while it is 0,
* so the same deck gives the DC reference of every held sample.
vmode mode 0 1
vswap_dc swap_dc 0 0
vhigh_dc high_dc 0 1
vlow_dc low_dc 0 0

* code 16 in position B at the start, then codes 15, 16 and 15
vswap_t swap_t 0 pwl(0 1 {r1} 1 {r1+e} 0 {ta1+1u} 0 {ta1+1u+e} 1
+ {r2} 1 {r2+e} 0 {ta2+1u} 0 {ta2+1u+e} 1 {r3} 1 {r3+e} 0 {ta3+1u} 0 {ta3+1u+e} 1)
vhigh_t high_t 0 pwl(0 1 {r1} 1 {r1+e} 0 {r2} 0 {r2+e} 1 {r3} 1 {r3+e} 0)
vta_t ta_t 0 pwl(0 1 {ta1} 1 {ta1+e} 0 {r2} 0 {r2+e} 1 {ta2} 1 {ta2+e} 0
+ {r3} 0 {r3+e} 1 {ta3} 1 {ta3+e} 0)
vtb_t tb_t 0 pwl(0 1 0.5u 1 {0.5u+e} 0 {ta1+1u} 0 {ta1+1u+e} 1 {tb1} 1 {tb1+e} 0
+ {ta2+1u} 0 {ta2+1u+e} 1 {tb2} 1 {tb2+e} 0 {ta3+1u} 0 {ta3+1u+e} 1 {tb3} 1 {tb3+e} 0)
vst_t st_t 0 pwl(0 0 {tb1+1u} 0 {tb1+1u+e} 1 {tb1+2u} 1 {tb1+2u+e} 0
+ {tb2+1u} 0 {tb2+1u+e} 1 {tb2+2u} 1 {tb2+2u+e} 0)

bswap swap 0 v = {vdd_logic}*(v(mode)*v(swap_t) + (1 - v(mode))*v(swap_dc))
bhigh high 0 v = {vdd_logic}*(v(mode)*v(high_t) + (1 - v(mode))*v(high_dc))
btrack_a track_a 0 v = {vdd_logic}*(v(mode)*v(ta_t) + 1 - v(mode))
btrack_b track_b 0 v = {vdd_logic}*(v(mode)*v(tb_t) + 1 - v(mode))
bstrobe strobe 0 v = {vdd_logic}*v(mode)*v(st_t)
* code 16 is dac4 alone, code 15 the four lower bits
bdac0 dac0 0 v = {vdd_logic} - v(high)
bdac1 dac1 0 v = {vdd_logic} - v(high)
bdac2 dac2 0 v = {vdd_logic} - v(high)
bdac3 dac3 0 v = {vdd_logic} - v(high)
bdac4 dac4 0 v = v(high)

Xtop vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap track_a track_b strobe
+ dac0 dac1 dac2 dac3 dac4 decision bias_ok brr_top

* gmin as in cmp_offset.sp. The operating point needs rshunt, but at the 1e12 of
* the top-level benches it drains about 30 pA from each hold node through the
* internal nodes of the devices on it (doc/notes/cal-rshunt-hold-droop.md).
.options klu gmin=1e-15 rshunt=1e14

.control
* the same timing as the .param lines
let tr = 9e-6
let r1 = 1e-6
let r2 = r1 + 2*tr + 4e-6
let r3 = r2 + 2*tr + 4e-6
let tend = r3 + 2*tr + 3e-6
let th1 = r1 + 2*tr + 1.5e-6
let th2 = r2 + 2*tr + 1.5e-6
let th3 = r3 + 2*tr + 1.5e-6
let ta_early = r3 + tr - 0.3e-6
let ta_late = r3 + tr - 0.1e-6
let tb_early = r3 + 2*tr + 0.7e-6
let tb_late = r3 + 2*tr + 0.9e-6
tran 10n $&tend
meas tran ha1 find v(xtop.xref.xcmp.ha) at=$&th1
meas tran hb1 find v(xtop.xref.xcmp.hb) at=$&th1
meas tran ha2 find v(xtop.xref.xcmp.ha) at=$&th2
meas tran hb2 find v(xtop.xref.xcmp.hb) at=$&th2
meas tran ha3 find v(xtop.xref.xcmp.ha) at=$&th3
meas tran hb3 find v(xtop.xref.xcmp.hb) at=$&th3
meas tran va_early find v(vref) at=$&ta_early
meas tran va_late find v(vref) at=$&ta_late
meas tran vb_early find v(vref) at=$&tb_early
meas tran vb_late find v(vref) at=$&tb_late
let held_15 = 1000*(ha1 - hb1)
let held_16 = 1000*(ha2 - hb2)
let held_15b = 1000*(ha3 - hb3)
let slope_a = 1e-3*(va_late - va_early)/0.2e-6
let slope_b = 1e-3*(vb_late - vb_early)/0.2e-6
set held_15 = "$&held_15"
set held_16 = "$&held_16"
set held_15b = "$&held_15b"
set slope_a = "$&slope_a"
set slope_b = "$&slope_b"

* DC reference of each position
alter vmode dc = 0
foreach code 15 16
  let high = $code - 15
  alter vhigh_dc dc = $&high
  alter vswap_dc dc = 0
  op
  let va = v(vref)
  set va = "$&va"
  alter vswap_dc dc = 1
  op
  let dc_ab = 1000*($va - v(vref))
  set dc_$code = "$&dc_ab"
end

let error_15 = $held_15 - $dc_15
let error_16 = $held_16 - $dc_16
let error_15b = $held_15b - $dc_15
let error_mean = (error_15 + error_16 + error_15b) / 3
let step = $dc_15 - $dc_16
* shift of the null between codes 15 and 16, from the last two rounds
* A gain error of the held difference does not move the null and is left out.
let null_held = $held_15b / ($held_15b - $held_16)
let null_dc = $dc_15 / ($dc_15 - $dc_16)
let null_shift = (null_held - null_dc) * step
echo "null_shift_mv = $&null_shift"
echo "dc_ab_15_mv = $dc_15"
echo "dc_step_mv = $&step"
echo "dc_ab_16_mv = $dc_16"
echo "held_ab_15_mv = $held_15"
echo "held_ab_16_mv = $held_16"
echo "held_ab_15_again_mv = $held_15b"
echo "settle_error_15_mv = $&error_15"
echo "settle_error_16_mv = $&error_16"
echo "settle_error_15_again_mv = $&error_15b"
echo "settle_error_mean_mv = $&error_mean"
echo "slope_hold_a_mv_per_us = $slope_a"
echo "slope_hold_b_mv_per_us = $slope_b"
.endc
.end
