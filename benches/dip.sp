broadrailref dip: rail dip to 2.0 V for 20 us, reference with brr_cal's controls after bias_ok falls

* The run starts at the operating point with the controls that brr_cal sets as soon
* as bias_ok falls: trim 32, DAC 16, swap low, both holds tracking, comparator in reset.
* The shifted control levels follow the rail, as the shifters' outputs do.
.include benches/brr_dc_reference.spice

.param tdip = 5u
.param edge = 2u
.param tlow = 20u
Vdd vdd 0 pwl(0 {vdd} {tdip} {vdd} {tdip + edge} 2.0 {tdip + edge + tlow} 2.0
+ {tdip + 2*edge + tlow} {vdd})

.csparam treturn = {tdip + edge + tlow}
.csparam tdip = {tdip}

.options klu

.control
save vref vdd bias_ok_h
tran 20n 80u 0 100n
wrdata dip.txt v(vref) v(vdd) v(bias_ok_h)

* VREF before the dip is the value it settles back to, with the same controls
meas tran vref_before find v(vref) at=$&tdip
let returning = time ge treturn
let peak = vecmax(v(vref)*returning)
let vend = v(vref)[length(time) - 1]
let overshoot = 100*(peak - vref_before)/vref_before
let settle_error = 100*(vend - vref_before)/vref_before
echo "vref_before_v = $&vref_before"
echo "vref_peak_v = $&peak"
echo "vref_end_error_pct = $&settle_error"
echo "overshoot_pct = $&overshoot"
.endc
.end
