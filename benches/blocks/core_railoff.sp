rail off and on again under the self-biased loop, bias_ok_h against VREF
.param tfall = 80u
.param toff = 100u
.param tup = {tfall + 2*ramp + toff}
vdd vdd 0 pwl(0 0 {ramp} {vdd} {tfall} {vdd} {tfall + ramp} 0 {tfall + ramp + toff} 0 {tup} {vdd})
vlo lo 0 0
rhi vdd hi 1k
xcore ref ref 0 is x lg la lb lo hi hi hi hi hi hi lo brr_core
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}
.csparam tfall = {tfall}
.csparam tup = {tup}
.csparam tstop = {tup + 60u}
.csparam band_pct = {band_pct}
.csparam trip = {vdd_logic/2}
.control
set num_threads=1
save v(ref) v(vdd) v(ok) v(x) v(xstart.sense) v(xstart.head) @n.xcore.xmx.nsg13_hv_nmos[ids] @n.xcore.xmp6_0.nsg13_hv_pmos[ids]
tran 20n $&tstop 0 0.2u
let ok_high = v(ok) gt trip
let before = time lt tfall
let ifall = vecmax(before*vector(length(time)))
let vref1 = v(ref)[ifall]
let is1 = 4*@n.xcore.xmp6_0.nsg13_hv_pmos[ids][ifall]
let imx = @n.xcore.xmx.nsg13_hv_nmos[ids]/is1
let tend = time[length(time) - 1]
let outside = (abs(v(ref) - vref1) gt vref1*band_pct/100)*(1 - before)
let leave_us = 1e6*vecmin(time + (1 - outside)*tend)
let ok_low_after = (1 - ok_high)*(1 - before)
let ok_fall_us = 1e6*vecmin(time + (1 - ok_low_after)*tend)
let delay = ok_fall_us - leave_us
* bias_ok_h high while MX carries under a tenth of Is, after the fall
let early = ok_high*(imx lt 0.1)*(1 - before)
let early_us = 1e6*vecmax(early*time)
let early_count = mean(early)*length(time)
echo "leave_us = $&leave_us"
echo "ok_fall_us = $&ok_fall_us"
echo "ok_delay_us = $&delay"
echo "ok_early_points = $&early_count"
echo "ok_early_last_us = $&early_us"
wrdata off.txt v(ref) v(vdd) v(ok) v(xstart.sense) v(xstart.head) imx
.endc
.end
