operating point, headroom and line of the self-biased loop
vdd vdd 0 {vdd}
vlo lo 0 0
xcore ref ref 0 is x lg la lb lo vdd vdd vdd vdd vdd vdd lo brr_core
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}
.control
op
let is = 4 * @n.xcore.xmp6_0.nsg13_hv_pmos[ids] * 1e6
let imx = @n.xcore.xmx.nsg13_hv_nmos[ids] * 1e6
let mx_is = imx / is
let idd = -i(vdd) * 1e6
let vce1 = v(x) - v(xcore.tail)
let vce2 = v(lg) - v(xcore.tail)
let vce3 = v(xcore.tail)
let vce4 = v(xcore.n4)
let vce5 = v(ref) - v(xcore.e5)
let vce_max = vecmax(vce1)
if vce2 > vce_max
  let vce_max = vce2
end
if vce5 > vce_max
  let vce_max = vce5
end
if vce4 > vce_max
  let vce_max = vce4
end
let vamp = v(vdd) - v(ref)
echo "vref_v = $&v(ref)"
echo "is_ua = $&is"
echo "mx_over_is = $&mx_is"
echo "idd_ua = $&idd"
echo "vce_q1_v = $&vce1"
echo "vce_q2_v = $&vce2"
echo "vce_q3_v = $&vce3"
echo "vce_q5_v = $&vce5"
echo "vce_max_v = $&vce_max"
echo "vx_v = $&v(x)"
echo "bias_ok_v = $&v(ok)"
echo "amp_headroom_v = $&vamp"
dc vdd 2.97 3.63 0.033
let vmax = vecmax(v(ref))
let vmin = vecmin(v(ref))
let line = (vmax - vmin) * 1000
echo "line_delta_mv = $&line"
.endc
.end
