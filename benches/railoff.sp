broadrailref railoff: rail up, calibration, rail off for 100 us and up again, logic running

.include netlist/brr_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail: ramp up, fall once ready has risen, 100 us at 0 V, ramp up again
* The first ready comes at 171 to 184 us with brr_cal's 40-cycle wait and 22-cycle
* rounds, so the fall at 200 us must move with the controller's timing. The fall
* takes one ramp time.
.param tfall = 200u
.param toff = 100u
Vdd vdd 0 pwl(0 0 {ramp} {vdd} {tfall} {vdd} {tfall + ramp} 0 {tfall + ramp + toff} 0
+ {tfall + 2*ramp + toff} {vdd})
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}

* clock straight into the controller's bridge, as in benches/startup.sp
Vclk clk 0 sin({vdd_logic/2} {vdd_logic/2} 1meg 0 0 -90)

* reset through a stdcell buffer, released once and up the whole run
Vreset reset_source 0 pwl(0 0 2u 0 2.005u {vdd_logic})
Xbuf_reset rst_n reset_source vdd_logic 0 sg13g2_buf_1

* static trim code 32
Vtrim_high trim_high 0 {vdd_logic}
Xbuf_trim0 trim0 0 vdd_logic 0 sg13g2_buf_1
Xbuf_trim1 trim1 0 vdd_logic 0 sg13g2_buf_1
Xbuf_trim2 trim2 0 vdd_logic 0 sg13g2_buf_1
Xbuf_trim3 trim3 0 vdd_logic 0 sg13g2_buf_1
Xbuf_trim4 trim4 0 vdd_logic 0 sg13g2_buf_1
Xbuf_trim5 trim5 trim_high vdd_logic 0 sg13g2_buf_1

* controller in d_cosim
* signoff replaces $ROOT and links the model into the run folder; make rtl builds it.
Aadc [decision bias_ok rst_n clk] [decision_d bias_ok_d rst_n_d clk_d] to_digital
.model to_digital adc_bridge in_low={0.3*vdd_logic} in_high={0.7*vdd_logic}
Acal [decision_d bias_ok_d rst_n_d clk_d]
+ [ready_d swap_d track_a_d track_b_d strobe_d dac4_d dac3_d dac2_d dac1_d dac0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/brr_cal_cosim.vvp"]
Adac [ready_d swap_d track_a_d track_b_d strobe_d dac4_d dac3_d dac2_d dac1_d dac0_d]
+ [ready_o swap_o track_a_o track_b_o strobe_o dac4_o dac3_o dac2_o dac1_o dac0_o] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n

* controller output buffers
Xbuf_ready ready ready_o vdd_logic 0 sg13g2_buf_1
Xbuf_swap swap swap_o vdd_logic 0 sg13g2_buf_1
Xbuf_track_a track_a track_a_o vdd_logic 0 sg13g2_buf_1
Xbuf_track_b track_b track_b_o vdd_logic 0 sg13g2_buf_1
Xbuf_strobe strobe strobe_o vdd_logic 0 sg13g2_buf_1
Xbuf_dac4 dac4 dac4_o vdd_logic 0 sg13g2_buf_1
Xbuf_dac3 dac3 dac3_o vdd_logic 0 sg13g2_buf_1
Xbuf_dac2 dac2 dac2_o vdd_logic 0 sg13g2_buf_1
Xbuf_dac1 dac1 dac1_o vdd_logic 0 sg13g2_buf_1
Xbuf_dac0 dac0 dac0_o vdd_logic 0 sg13g2_buf_1

* reference
Xtop vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap track_a track_b strobe
+ dac0 dac1 dac2 dac3 dac4 decision bias_ok brr_top

* constants for the .control section
.csparam tfall = {tfall}
.csparam toff = {toff}
.csparam ramp = {ramp}
.csparam band_pct = {band_pct}
.csparam half = {vdd_logic/2}
Vhalf logic_half 0 {vdd_logic/2}

* same transient settings as benches/startup.sp
.options klu xtrtol=7

.control
save vref vdd ready bias_ok dac0 dac1 dac2 dac3 dac4 xtop.bias_ok_h logic_half
* The run halts 2 us after the second ready, where the second code is final. The stop
* time only bounds a run in which ready never comes back.
let tup = tfall + 2*ramp + toff
stop when time > $&tup
tran 20n 520u 0 100n uic
delete all
stop when v(ready) > v(logic_half)
resume
let last = length(time) - 1
if time[last] < 519u
  let tstop = time[last] + 2u
  delete all
  stop when time > $&tstop
  resume
end

wrdata railoff.txt v(vref) v(vdd) v(ready) v(bias_ok) v(xtop.bias_ok_h)

let tend = time[length(time) - 1]
let ready_high = v(ready) gt half
let before = time lt tfall
let after_fall = time ge tfall

* first calibration: ready and code just before the rail falls
let ready1_us = 1e6*vecmin(time + (1 - ready_high*before)*tend)
let ifall = vecmax(before*vector(length(time)))
let code1 = 0
foreach bit 0 1 2 3 4
  let code1 = code1 + 2^$bit*(v(dac$bit)[ifall] gt half)
end
let vref1 = v(vref)[ifall]
let band = vref1*band_pct/100

* VREF leaving its band and ready falling, after the rail starts to fall
let outside = (abs(v(vref) - vref1) gt band)*after_fall
let leave_us = 1e6*vecmin(time + (1 - outside)*tend)
let ready_low_after = (1 - ready_high)*after_fall
let fall_us = 1e6*vecmin(time + (1 - ready_low_after)*tend)
let delay = fall_us - leave_us

* ready high from its fall to the end of the second ramp counts as a violation
let tup = tfall + 2*ramp + toff
let down = (time ge fall_us*1e-6)*(time le tup)
let high_count = mean(ready_high*down)*length(time)

* second calibration
let second = ready_high*(time gt tup)
let ready2_seen = second[length(time) - 1]
let ready2_us = 1e6*vecmin(time + (1 - second)*tend)
let code2 = 0
foreach bit 0 1 2 3 4
  let code2 = code2 + 2^$bit*(v(dac$bit)[length(time) - 1] gt half)
end
let code_change = abs(code2 - code1)
let vref2 = v(vref)[length(time) - 1]

* VREF above its final value once the rail starts to rise again
let rising = time ge (tfall + ramp + toff)
let overshoot = 100*(vecmax(v(vref)*rising) - vref2)/vref2

echo "ready1_us = $&ready1_us"
echo "code1 = $&code1"
echo "vref1_v = $&vref1"
echo "leave_us = $&leave_us"
echo "ready_fall_us = $&fall_us"
echo "ready2_us = $&ready2_us"
echo "code2 = $&code2"
echo "vref2_v = $&vref2"

* No figure is given for a run in which either calibration did not finish.
if ready1_us < tfall*1e6
  if ready2_seen > 0.5
    echo "ready_delay_us = $&delay"
    echo "ready_high_down = $&high_count"
    echo "code_change_steps = $&code_change"
    echo "overshoot_pct = $&overshoot"
  else
    echo "ready was not asserted after the second ramp, so no figure of this run is given"
  end
else
  echo "ready was not asserted before the rail fell, so no figure of this run is given"
end
rusage totaltime
.endc
.end
