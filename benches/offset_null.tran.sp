broadrailref offset_null: start-up and calibration on a copy with a planted load offset
.include header.spice
.include @CELLS@
.include @ROOT@/netlist/brr_top.spice

* rail ramp, logic supply from the bench
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}

* clock straight into the controller's bridge, as in benches/startup.sp
Vclk clk 0 sin({vdd_logic/2} {vdd_logic/2} @CLOCK@ 0 0 -90)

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
Aadc [decision bias_ok rst_n clk] [decision_d bias_ok_d rst_n_d clk_d] to_digital
.model to_digital adc_bridge in_low={0.3*vdd_logic} in_high={0.7*vdd_logic}
Acal [decision_d bias_ok_d rst_n_d clk_d]
+ [ready_d swap_d track_a_d track_b_d strobe_d dac4_d dac3_d dac2_d dac1_d dac0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["./cosim.vvp"]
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

* constant for the stop condition
Vhalf logic_half 0 {vdd_logic/2}

* reference
Xtop vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap track_a track_b strobe
+ dac0 dac1 dac2 dac3 dac4 decision bias_ok brr_top

* see benches/startup.sp for the options
.options klu xtrtol=7

.control
set num_threads=1
save vref ready dac0 dac1 dac2 dac3 dac4 vdd_logic logic_half

* The run halts where ready rises, since the code is final 8 cycles before. The stop
* time only bounds a run in which ready never comes.
stop when v(ready) > v(logic_half)
tran 20n @TSTOP@ 0 100n uic

* code once ready is high
let half = v(vdd_logic)[0]/2
let last = length(time) - 1
let ready_seen = v(ready)[last] gt half
let code = 0
foreach bit 0 1 2 3 4
  let code = code + 2^$bit*(v(dac$bit)[last] gt half)
end
let ready_high = v(ready) gt half
let ready_us = 1e6*vecmin(time + (1 - ready_high)*time[last])
if ready_seen > 0.5
  echo "ready_us = $&ready_us"
  echo "code = $&code"
else
  echo "ready was never asserted"
end
.endc
.end
