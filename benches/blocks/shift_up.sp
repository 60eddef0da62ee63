brr_level_up delay and static current at every supply and temperature crossing

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vrail vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vdrive vdd_drive 0 {vdd_logic}
vstim stim 0 pulse(0 {vdd_logic} 100n 5n 5n 495n 1u)

* driver and device
xdrive in stim vdd_drive 0 sg13g2_buf_1
xdut vdd vdd_logic 0 in out outb brr_level_up

* switch gates and wire on each output
cout out 0 50f
coutb outb 0 50f

.control
set num_threads=1
let delay_worst = 0
let rail_worst = 0
let logic_worst = 0
let failures = 0
let combinations = 0

foreach temperature 0 27 110
  set temp = $temperature
  foreach logic 1.08 1.32
    foreach rail 2.97 3.63
      alter vrail dc = $rail
      alter vlogic dc = $logic
      alter vdrive dc = $logic
      alter @vstim[pulse] = [ 0 $logic 100n 5n 5n 495n 1u ]
      tran 0.2n 1.1u

      let half_logic = $logic / 2
      let half_rail = $rail / 2

      * delays from the driven input, sentinel 1 s if a measure fails
      let rise = 1
      let fall = 1
      let rise_b = 1
      let fall_b = 1
      meas tran rise trig v(in) val=$&half_logic rise=1 targ v(out) val=$&half_rail rise=1
      meas tran fall trig v(in) val=$&half_logic fall=1 targ v(out) val=$&half_rail fall=1
      meas tran fall_b trig v(in) val=$&half_logic rise=1 targ v(outb) val=$&half_rail fall=1
      meas tran rise_b trig v(in) val=$&half_logic fall=1 targ v(outb) val=$&half_rail rise=1
      let delay = max(max(rise, fall), max(rise_b, fall_b))

      * levels and static current late in each half period
      meas tran out_high find v(out) at=580n
      meas tran outb_low find v(outb) at=580n
      meas tran out_low find v(out) at=1.08u
      meas tran outb_high find v(outb) at=1.08u
      meas tran rail_high avg i(vrail) from=500n to=590n
      meas tran rail_low avg i(vrail) from=1.0u to=1.09u
      meas tran logic_high avg i(vlogic) from=500n to=590n
      meas tran logic_low avg i(vlogic) from=1.0u to=1.09u
      let rail_static = max(abs(rail_high), abs(rail_low))
      let logic_static = max(abs(logic_high), abs(logic_low))

      let bad = 0
      if out_high < 0.95 * $rail
        let bad = 1
      end
      if out_low > 0.05 * $rail
        let bad = 1
      end
      if outb_high < 0.95 * $rail
        let bad = 1
      end
      if outb_low > 0.05 * $rail
        let bad = 1
      end
      if delay > 100n
        let bad = 1
      end
      let failures = failures + bad
      let combinations = combinations + 1

      echo "case t=$temperature logic=$logic rail=$rail: delay $&delay s, rail $&rail_static A, logic $&logic_static A, failed $&bad"
      if delay > delay_worst
        let delay_worst = delay
        set delay_case = "t=$temperature logic=$logic rail=$rail"
      end
      if rail_static > rail_worst
        let rail_worst = rail_static
      end
      if logic_static > logic_worst
        let logic_worst = logic_static
      end
    end
  end
end

let delay_ns = delay_worst * 1e9
let rail_static_na = rail_worst * 1e9
let logic_static_na = logic_worst * 1e9
echo "worst delay at $delay_case"
echo "delay_ns = $&delay_ns"
echo "rail_static_na = $&rail_static_na"
echo "logic_static_na = $&logic_static_na"
echo "failures = $&failures"
echo "combinations = $&combinations"
.endc
.end
