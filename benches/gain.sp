broadrailref gain: current amplifier gain K at the operating point after calibration

.include benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

.include benches/brr_search.spice

* KLU takes about a quarter off the operating point and the sweep on this size.
.options klu

.control
if search_steps < 64
  quit 1
end

* after ready: final code, both holds open
alter v.xdrive.vtrack dc = 0
op
let points = 0
let points = length(v(vref))
if points ne 1
  echo "Error: no operating point after ready"
  quit 1
end

* sense current into the amplifier
let is = @n.xtop.xamp.xmn_in_0.nsg13_hv_nmos[ids] + @n.xtop.xamp.xmn_in_1.nsg13_hv_nmos[ids]

* A few mismatch samples end their gmin and source stepping on a point that is no
* equilibrium, with the injector on beside a conducting replica (KCL at the injector
* gate is off by about 0.1 uA). The transient from there settles on the true point, so
* such a run goes on for 150 us and every figure is taken at its end.
let injector = @n.xtop.xstartup.xmp_inj.nsg13_hv_pmos[ids]
let bias_ok_h = v(bias_ok_h)
if injector > 0.05*is
  echo "operating point with the injector on, continued by a 150 us transient"
  tran 0.5u 150u
  let points = 0
  let points = length(time)
  if points < 2
    echo "Error: the transient from the operating point failed"
    quit 1
  end
  let is = @n.xtop.xamp.xmn_in_0.nsg13_hv_nmos[ids] + @n.xtop.xamp.xmn_in_1.nsg13_hv_nmos[ids]
  let bias_ok_h = v(bias_ok_h)[length(time) - 1]
end

* output mirror current into vref
* Each of the 20 output units is summed, so that a mismatch sample counts them all.
* A unit missing from the netlist stops the run.
let iout = @n.xtop.xamp.xmp_out_0.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_1.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_2.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_3.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_4.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_5.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_6.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_7.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_8.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_9.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_10.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_11.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_12.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_13.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_14.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_15.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_16.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_17.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_18.nsg13_hv_pmos[ids]
let iout = iout + @n.xtop.xamp.xmp_out_19.nsg13_hv_pmos[ids]

let k_gain = iout/is
let is_ua = 1e6*is
let injector_over_is = @n.xtop.xstartup.xmp_inj.nsg13_hv_pmos[ids]/is
echo "code = $code"
echo "is_ua = $&is_ua"
echo "k_gain = $&k_gain"
echo "injector_over_is = $&injector_over_is"
echo "bias_ok_h_v = $&bias_ok_h"
.endc
.end
