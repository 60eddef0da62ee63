brr_cal in d_cosim behind stdcell buffers and level shifters, with a stand-in load pair

.param offset_codes = 10.5
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vrail vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* clock and reset
vclk clk_source 0 pulse(0 {vdd_logic} 0.5u 5n 5n 495n 1u)
vreset reset_source 0 pwl(0 0 2u 0 2.005u {vdd_logic})
xbuf_clk clk clk_source vdd_logic 0 sg13g2_buf_1
xbuf_reset rst_n reset_source vdd_logic 0 sg13g2_buf_1

* bias_ok stand-in, a 3.3 V level with a pull-down
vbias bias_source 0 pwl(0 0 10u 0 10.1u {vdd})
xrbias bias_source bias_ok_h 0 rppd w=0.5u l=20u b=0
xrbias_pull bias_ok_h 0 0 rppd w=0.5u l=400u b=0
cbias bias_ok_h 0 50f

* return path
xdown_bias vdd_logic 0 bias_ok_h bias_ok brr_level_down
xdown_decision vdd_logic 0 decision_h decision brr_level_down

* controller
aadc [decision bias_ok rst_n clk] [decision_d bias_ok_d rst_n_d clk_d] to_digital
.model to_digital adc_bridge in_low={0.3*vdd_logic} in_high={0.7*vdd_logic}
acal [decision_d bias_ok_d rst_n_d clk_d]
+ [ready_d swap_d track_a_d track_b_d strobe_d dac4_d dac3_d dac2_d dac1_d dac0_d] controller
* signoff replaces $ROOT and links the model into the run folder, so build it
* first with make rtl.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/brr_cal_cosim.vvp"]
adac [ready_d swap_d track_a_d track_b_d strobe_d dac4_d dac3_d dac2_d dac1_d dac0_d]
+ [ready_o swap_o track_a_o track_b_o strobe_o dac4_o dac3_o dac2_o dac1_o dac0_o] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n

* output buffers
xbuf_ready ready ready_o vdd_logic 0 sg13g2_buf_1
xbuf_swap swap swap_o vdd_logic 0 sg13g2_buf_1
xbuf_track_a track_a track_a_o vdd_logic 0 sg13g2_buf_1
xbuf_track_b track_b track_b_o vdd_logic 0 sg13g2_buf_1
xbuf_strobe strobe strobe_o vdd_logic 0 sg13g2_buf_1
xbuf_dac4 dac4 dac4_o vdd_logic 0 sg13g2_buf_1
xbuf_dac3 dac3 dac3_o vdd_logic 0 sg13g2_buf_1
xbuf_dac2 dac2 dac2_o vdd_logic 0 sg13g2_buf_1
xbuf_dac1 dac1 dac1_o vdd_logic 0 sg13g2_buf_1
xbuf_dac0 dac0 dac0_o vdd_logic 0 sg13g2_buf_1

* level shifters and their switch loads
xup_swap vdd vdd_logic 0 swap swap_h swap_hb brr_level_up
xup_track_a vdd vdd_logic 0 track_a track_a_h track_a_hb brr_level_up
xup_track_b vdd vdd_logic 0 track_b track_b_h track_b_hb brr_level_up
xup_strobe vdd vdd_logic 0 strobe strobe_h strobe_hb brr_level_up
xup_dac4 vdd vdd_logic 0 dac4 d4 d4b brr_level_up
xup_dac3 vdd vdd_logic 0 dac3 d3 d3b brr_level_up
xup_dac2 vdd vdd_logic 0 dac2 d2 d2b brr_level_up
xup_dac1 vdd vdd_logic 0 dac1 d1 d1b brr_level_up
xup_dac0 vdd vdd_logic 0 dac0 d0 d0b brr_level_up
cswap_h swap_h 0 50f
cswap_hb swap_hb 0 50f
ctrack_a_h track_a_h 0 50f
ctrack_a_hb track_a_hb 0 50f
ctrack_b_h track_b_h 0 50f
ctrack_b_hb track_b_hb 0 50f
cstrobe_h strobe_h 0 50f
cstrobe_hb strobe_hb 0 50f
cd4 d4 0 50f
cd4b d4b 0 50f
cd3 d3 0 50f
cd3b d3b 0 50f
cd2 d2 0 50f
cd2b d2b 0 50f
cd1 d1 0 50f
cd1b d1b 0 50f
cd0 d0 0 50f
cd0b d0b 0 50f

* load pair and comparator stand-in
* The code is read back from the shifted DAC levels, and the comparison is
* latched on the shifted strobe, as the comparator latch does.
bcode code 0 v = 16*u(v(d4)-v(vdd)/2) + 8*u(v(d3)-v(vdd)/2) + 4*u(v(d2)-v(vdd)/2)
+ + 2*u(v(d1)-v(vdd)/2) + u(v(d0)-v(vdd)/2)
bcompare below 0 v = u({offset_codes} - v(code))
astand_in [below strobe_h] [below_d latch_clock_d] to_digital_rail
.model to_digital_rail adc_bridge in_low=0.4 in_high=0.6
alatch below_d latch_clock_d null null held_d null comparator_latch
.model comparator_latch d_dff clk_delay=20n
astand_out [held_d] [held] to_rail
.model to_rail dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
xrdecision held decision_h 0 rppd w=0.5u l=20u b=0
cdecision decision_h 0 50f

.control
set num_threads=1
save clk ready bias_ok decision swap_h track_a_h track_b_h strobe_h d4 d3 d2 d1 d0 code vdd vdd_logic
tran 10n 190u

let half_logic = v(vdd_logic)[0] / 2
let half_rail = v(vdd)[0] / 2
let ready_time = 1
let bias_time = 1
meas tran ready_time when v(ready)=$&half_logic rise=1
meas tran bias_time when v(bias_ok)=$&half_logic rise=1
meas tran final_code find v(code) at=189u

let ready_us = ready_time * 1e6
let bias_ok_us = bias_time * 1e6
let ready_after_bias_us = (ready_time - bias_time) * 1e6
* largest code below offset_codes
let expected_code = 10
let code_error = final_code - expected_code
echo "bias_ok_us = $&bias_ok_us"
echo "ready_us = $&ready_us"
echo "ready_after_bias_us = $&ready_after_bias_us"
echo "final_code = $&final_code"
echo "code_error = $&code_error"
.endc
.end
