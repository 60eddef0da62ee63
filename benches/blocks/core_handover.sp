DC hand-over of the start-up against a slowly swept rail
vdd vdd 0 {vdd}
vlo lo 0 0
rhi vdd hi 1k
xcore ref ref 0 is x lg la lb lo hi hi hi hi hi hi lo brr_core
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}
.csparam trip = {vdd_logic/2}
.csparam vtop = {vdd}

* 1 Tohm from every node, as in the top-level configuration. Without it the first
* point at 0 V does not converge.
.options rshunt=1e12

.control
set num_threads=1
save v(vdd) v(ref) v(ok) v(x) v(xstart.sense) v(xstart.head) @n.xcore.xmx.nsg13_hv_nmos[ids] @n.xstart.xmn_rep.nsg13_hv_nmos[ids] @n.xstart.xmp_inj.nsg13_hv_pmos[ids] @n.xcore.xmp6_0.nsg13_hv_pmos[ids]
dc vdd 0 $&vtop 0.01
let n = length(v(vdd))
let is_final = 4*@n.xcore.xmp6_0.nsg13_hv_pmos[ids][n - 1]
let imx = @n.xcore.xmx.nsg13_hv_nmos[ids]/is_final
let irep = @n.xstart.xmn_rep.nsg13_hv_nmos[ids]/is_final
let iinj = @n.xstart.xmp_inj.nsg13_hv_pmos[ids]/is_final
let ok_high = v(ok) gt trip

* bias_ok_h high while MX carries under a tenth of Is
* The replica only ever sinks what the bleeder gives, so MX is the one to check.
let early = ok_high*(imx lt 0.1)
let ok_early = mean(early)*n

* neither the injector nor MX carrying a hundredth of Is above 2.5 V
let stall = (iinj lt 0.01)*(imx lt 0.01)*(v(vdd) gt 2.5)
let stalled = mean(stall)*n

* No figure is given for a sweep that ends with bias_ok_h low.
let ok_end = ok_high[n - 1]
if ok_end < 0.5
  echo "bias_ok_h is low at the end of the sweep, so no figure of this run is given"
else
  * first rail at which bias_ok_h is high and stays high to the end
  let low_index = (1 - ok_high)*vector(n)
  let last_low = vecmax(low_index)
  let vdd_ok = v(vdd)[last_low + 1]
  let vref_ok = v(ref)[last_low + 1]
  let mx_ok = imx[last_low + 1]
  let inj_ok = iinj[last_low + 1]

  * first rail above which the injector stays under a hundredth of Is
  let on_index = (iinj gt 0.01)*vector(n)
  let last_on = vecmax(on_index)
  let vdd_inj_off = v(vdd)[last_on + 1]
  let mx_inj_off = imx[last_on + 1]
  echo "vdd_ok_v = $&vdd_ok"
  echo "vref_at_ok_v = $&vref_ok"
  echo "mx_at_ok_over_is = $&mx_ok"
  echo "injector_at_ok_over_is = $&inj_ok"
  echo "vdd_injector_off_v = $&vdd_inj_off"
  echo "mx_at_injector_off_over_is = $&mx_inj_off"
  echo "ok_early_points = $&ok_early"
  echo "stall_points = $&stalled"
  let vref_end = v(ref)[n - 1]
  let mx_end = imx[n - 1]
  echo "vref_end_v = $&vref_end"
  echo "mx_end_over_is = $&mx_end"
end
wrdata handover.txt v(ref) imx irep iinj v(ok) v(xstart.head)
.endc
.end
