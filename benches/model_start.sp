broadrailref model: start-up of the reference on a rail ramp, controls static
.include header.spice
.include cells.spice

.include @ROOT@/netlist/brr_top.spice

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}
Xdrive vdd_logic trim0 trim1 trim2 trim3 trim4 trim5 swap track_a track_b strobe
+ dac0 dac1 dac2 dac3 dac4 brr_bench_drive
Xtop vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap track_a track_b strobe
+ dac0 dac1 dac2 dac3 dac4 decision bias_ok brr_top

Vhalf logic_half 0 {vdd_logic/2}

.options klu

.control
save v(vref) v(vdd_logic) v(bias_ok) v(logic_half)

* The run halts 2 us after bias_ok rises, up to 33 us into the ramp at slow and
* 110 C. The crossings are taken against VREF of the fit run at the same controls.
stop when v(bias_ok) > v(logic_half)
tran 20n 60u 0 200n uic
let last = length(time) - 1
if time[last] < 59u
  let tstop = time[last] + 2u
  delete all
  stop when time > $&tstop
  resume
end

let vfinal = @VFINAL@
let level_bias = v(vdd_logic)[0]/2
let level_10 = 0.1*vfinal
let level_90 = 0.9*vfinal
meas tran time_10 when v(vref)=$&level_10 rise=1
meas tran time_90 when v(vref)=$&level_90 rise=1
meas tran time_bias when v(bias_ok)=$&level_bias rise=1
echo "fit start $&time_10 $&time_90 $&time_bias"
.endc
.end
