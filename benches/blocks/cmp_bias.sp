* brr_comparator bias, preamplifier gain and static current

vdd vdd 0 {vdd}
vha xdut.ha 0 dc 2.36 ac 0.5
vhb xdut.hb 0 dc 2.36 ac -0.5
vta track_a_h 0 0
vtab track_a_hb 0 {vdd}
vtb track_b_h 0 0
vtbb track_b_hb 0 {vdd}
vst strobe_h 0 pulse(0 {vdd} 0.1u 2n 2n 0.2u 10u)
vstb strobe_hb 0 pulse({vdd} 0 0.1u 2n 2n 0.2u 10u)
vvref vref 0 2.36
xdut vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h brr_comparator
cdec decision_h 0 10f

.options reltol=1e-5 gmin=1e-15

.control
* One strobe first, because the NOR latch has a metastable operating point
* that draws a crowbar current.
tran 1n 2u
meas tran supply avg i(vdd) from=1.5u to=2u
let supply_ua = -1e6 * supply
echo "static_current_ua = $&supply_ua"
op
let drop_v = v(vdd) - (v(xdut.da) + v(xdut.db)) / 2
let headroom_v = (v(xdut.da) + v(xdut.db)) / 2 - v(xdut.tail_pre)
let cm_error_mv = 1000 * (v(xdut.cm) - (v(xdut.da) + v(xdut.db)) / 2)
echo "load_drop_v = $&drop_v"
echo "pair_headroom_v = $&headroom_v"
echo "cm_error_mv = $&cm_error_mv"
ac dec 20 1k 100meg
let gain = abs(v(xdut.db) - v(xdut.da))
let gain_dc = gain[0]
echo "preamp_gain = $&gain_dc"
let latch_gain = abs(v(xdut.gp) - v(xdut.gq))
let latch_gain_dc = latch_gain[20]
echo "gain_to_latch_10k = $&latch_gain_dc"
let corner = gain_dc / sqrt(2)
meas ac f3db when gain=$&corner fall=1
let tau_ns = 1e9 / (2 * pi * f3db)
echo "preamp_tau_ns = $&tau_ns"

* the same with auto-zero on, the coupling caps tied to cm
alter vtab dc = 0
ac dec 20 1k 100meg
let gain = abs(v(xdut.db) - v(xdut.da))
let gain_dc = gain[0]
let corner = gain_dc / sqrt(2)
meas ac f3db_zero when gain=$&corner fall=1
let tau_zero_ns = 1e9 / (2 * pi * f3db_zero)
echo "preamp_tau_autozero_ns = $&tau_zero_ns"
.endc
.end
