power-up and rail dip of the reference with the controller idle
* A 10 us ramp to vdd, 90 us at vdd, a dip to 2.0 V for 20 us with 2 us edges, and
* 100 us back at vdd. The controls sit where brr_cal holds them until round 1: trim
* 32, DAC 16, swap low, both holds tracking, comparator in reset.

.include netlist/brr_top.spice

Vdd vdd 0 pwl(0 0 {ramp} {vdd} 100u {vdd} 102u 2.0 122u 2.0 124u {vdd})
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}

* idle controls
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd_logic}
Vtrack_a track_a 0 {vdd_logic}
Vtrack_b track_b 0 {vdd_logic}
Vstrobe strobe 0 0
Vswap swap 0 0
Vd0 dac0 0 0
Vd1 dac1 0 0
Vd2 dac2 0 0
Vd3 dac3 0 0
Vd4 dac4 0 {vdd_logic}

Xtop vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap track_a track_b strobe
+ dac0 dac1 dac2 dac3 dac4 decision bias_ok brr_top

.options klu
.control
set num_threads=1
save vref bias_ok vdd_logic xtop.xref.x xtop.xref.xstartup.gate xtop.xref.xamp.pf
tran 20n 224u 0 100n uic
wrdata top_ramp.txt v(vref) v(bias_ok) v(xtop.xref.x) v(xtop.xref.xstartup.gate) v(xtop.xref.xamp.pf)

* settled values before the dip and at the end
let half = v(vdd_logic)[0]/2
let first = time le 100u
let second = time ge 122u
let ifirst = vecmax(first*vector(length(time)))
let vsettled = v(vref)[ifirst]
let vend = v(vref)[length(time) - 1]

* first rise of bias_ok and the edges that follow it during the first 100 us
let high = v(bias_ok) gt half
let bias_ok_us = 1e6*vecmin(time + (1 - high*first)*time[length(time) - 1])
let edges = 0
let index = 1
while index le ifirst
  if high[index] ne high[index - 1]
    let edges = edges + 1
  end
  let index = index + 1
end

* overshoot of the ramp and of the return from the dip
let overshoot_ramp = 100*(vecmax(v(vref)*first) - vsettled)/vsettled
let overshoot_dip = 100*(vecmax(v(vref)*second) - vend)/vend

* VREF against its settled value from 30 and 40 us after bias_ok
let from30 = (time ge (bias_ok_us + 30)*1e-6)*first
let from40 = (time ge (bias_ok_us + 40)*1e-6)*first
let drift30 = 1000*vecmax(abs(v(vref) - vsettled)*from30)
let drift40 = 1000*vecmax(abs(v(vref) - vsettled)*from40)

echo "vref_settled_v = $&vsettled"
echo "bias_ok_us = $&bias_ok_us"
echo "bias_ok_edges = $&edges"
echo "overshoot_ramp_pct = $&overshoot_ramp"
echo "drift_30us_mv = $&drift30"
echo "drift_40us_mv = $&drift40"
echo "overshoot_dip_pct = $&overshoot_dip"
rusage totaltime
.endc
.end
