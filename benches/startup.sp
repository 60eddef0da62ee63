broadrailref startup: rail ramp, start-up and calibration of the whole circuit

.include netlist/brr_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail ramp, logic supply from the bench
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}

* clock, straight into the controller's bridge
* The clock reaches nothing but brr_cal in d_cosim. A sine has no breakpoints, where
* a pulse through a stdcell buffer cost some 60 timepoints a cycle around its sharp
* edges. The step limit of 100 ns keeps every half cycle sampled past both thresholds.
Vclk clk 0 sin({vdd_logic/2} {vdd_logic/2} 1meg 0 0 -90)

* reset through a stdcell buffer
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
Vnominal nominal 0 {vref_nominal}
Vsettle settle 0 {settle_pct}
Vhalf logic_half 0 {vdd_logic/2}

* XSPICE cuts trtol to 1 whenever A devices are present, which nearly doubles the
* step count here; the analog parts keep the usual 7. KLU is faster on this size.
.options klu xtrtol=7

.control
save vref ready bias_ok dac0 dac1 dac2 dac3 dac4 i(vdd) nominal settle vdd_logic logic_half swap track_a track_b strobe decision xtop.xref.xcmp.ha xtop.xref.xcmp.hb xtop.xref.x
* The run halts 25 us after ready: 20 us for the rail current to settle and 5 us for
* its average. No figure needs more, and a run without ready goes on to 235 us.
stop when v(ready) > v(logic_half)
tran 20n 235u 0 100n uic
let last = length(time) - 1
if time[last] < 234u
  let tstop = time[last] + 25u
  delete all
  stop when time > $&tstop
  resume
end

* waveforms for scripts/plot_startup.py
wrdata waves.txt v(vref) v(xtop.xref.xcmp.ha) v(xtop.xref.xcmp.hb) v(swap) v(track_a) v(track_b) v(strobe) v(decision) v(bias_ok) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(xtop.xref.x)

* final value and settling band
let tend = time[length(time) - 1]
let vfinal = v(vref)[length(time) - 1]
let band = vfinal*v(settle)[0]/100
let outside = abs(v(vref) - vfinal) gt band
let settled_us = 1e6*vecmax(outside*time)

* ready
let half = v(vdd_logic)[0]/2
let ready_high = v(ready) gt half
let ready_seen = ready_high[length(time) - 1]
let ready_us = 1e6*vecmin(time + (1 - ready_high)*tend)

* code after ready
let code = 0
foreach bit 0 1 2 3 4
  let code = code + 2^$bit*(v(dac$bit)[length(time) - 1] gt half)
end

* rail current averaged from 20 us after ready to the end
let tfrom = ready_us*1e-6 + 20e-6
meas tran idd_avg avg i(vdd) from=$&tfrom to=$&tend

let idd = -1e6*idd_avg
let error = 100*(vfinal - v(nominal)[0])/v(nominal)[0]
let overshoot = 100*(vecmax(v(vref)) - vfinal)/vfinal
let startup = ready_us
if settled_us > startup
  let startup = settled_us
end
echo "ready_us = $&ready_us"
echo "settled_us = $&settled_us"
echo "code = $&code"

* No figure is given for a run in which ready never rose.
if ready_seen > 0.5
  * VREF slope over the last microsecond before each hold opens
  * Hold B also opens once as round 1 starts, after tracking through the wait, so
  * its samples are its falls 2 to 6.
  let slope_worst = 0
  set hold_names = ( a b )
  foreach side 0 1
    let index = $side + 1
    set hold = $hold_names[$&index]
    foreach round 1 2 3 4 5
      let fall = $round + $side
      meas tran open_$hold$round when v(track_$hold)=$&half fall=$&fall
      let t_open = open_$hold$round
      let t_before = t_open - 1e-6
      meas tran vopen_$hold$round find v(vref) at=$&t_open
      meas tran vbefore_$hold$round find v(vref) at=$&t_before
      let slope = 1000*(vopen_$hold$round - vbefore_$hold$round)
      echo "slope_mv_us_$hold$round = $&slope"
      if abs(slope) > slope_worst
        let slope_worst = abs(slope)
      end
    end
  end
  echo "slope_worst_mv_us = $&slope_worst"

  * VREF dip at each swap, against its value at the swap's edge, within 4 us
  let dip_worst = 0
  foreach round 1 2 3 4 5
    foreach edge rise fall
      meas tran swap_$edge$round when v(swap)=$&half $edge=$round
      let t_swap = swap_$edge$round
      let t_after = t_swap + 4u
      meas tran vswap_$edge$round find v(vref) at=$&t_swap
      meas tran vlow_$edge$round min v(vref) from=$&t_swap to=$&t_after
      let dip = 1000*(vswap_$edge$round - vlow_$edge$round)
      if dip > dip_worst
        let dip_worst = dip
      end
    end
  end
  echo "swap_dip_mv = $&dip_worst"
  echo "vref_v = $&vfinal"
  echo "error_pct = $&error"
  echo "overshoot_pct = $&overshoot"
  echo "idd_ua = $&idd"
  echo "startup_us = $&startup"
else
  echo "ready was never asserted, so no figure of this run is given"
end
.endc
.end
