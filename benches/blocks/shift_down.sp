brr_level_down delay, static current and output with the rail off

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vrail vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vload vdd_load 0 {vdd_logic}
vstim stim 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)

* 3.3 V source with its pull-down, as at the comparator and start-up outputs
xmp_drive1 stimb stim vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn_drive1 stimb stim 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmp_drive2 in stimb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn_drive2 in stimb 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrpull in 0 0 rppd w=0.5u l=100u b=0
cin in 0 20f

* device and its load, a stdcell input
xdut vdd_logic 0 in out brr_level_down
xload sink out vdd_load 0 sg13g2_buf_1
cout out 0 10f

.control
set num_threads=1
let delay_worst = 0
let logic_worst = 0
let off_worst = 0
let failures = 0
let combinations = 0

foreach temperature 0 27 110
  set temp = $temperature
  foreach logic 1.08 1.32
    alter vlogic dc = $logic
    alter vload dc = $logic
    let half_logic = $logic / 2

    foreach rail 2.97 3.63
      alter vrail dc = $rail
      alter @vstim[pulse] = [ 0 $rail 100n 5n 5n 495n 1u ]
      tran 0.2n 1.1u
      let half_rail = $rail / 2

      * delays from the 3.3 V input, sentinel 1 s if a measure fails
      let rise = 1
      let fall = 1
      meas tran rise trig v(in) val=$&half_rail rise=1 targ v(out) val=$&half_logic rise=1
      meas tran fall trig v(in) val=$&half_rail fall=1 targ v(out) val=$&half_logic fall=1
      let delay = max(rise, fall)

      meas tran out_high find v(out) at=580n
      meas tran out_low find v(out) at=1.08u
      meas tran logic_high avg i(vlogic) from=500n to=590n
      meas tran logic_low avg i(vlogic) from=1.0u to=1.09u
      let logic_static = max(abs(logic_high), abs(logic_low))

      let bad = 0
      if out_high < 0.95 * $logic
        let bad = 1
      end
      if out_low > 0.05 * $logic
        let bad = 1
      end
      if delay > 100n
        let bad = 1
      end
      let failures = failures + bad
      let combinations = combinations + 1
      echo "case t=$temperature logic=$logic rail=$rail: delay $&delay s, logic $&logic_static A, failed $&bad"
      if delay > delay_worst
        let delay_worst = delay
        set delay_case = "t=$temperature logic=$logic rail=$rail"
      end
      if logic_static > logic_worst
        let logic_worst = logic_static
      end
    end

    * rail off, source unpowered and held by its pull-down
    alter vrail dc = 0
    alter @vstim[pulse] = [ 0 0 100n 5n 5n 495n 1u ]
    tran 1n 1u
    meas tran off_level max v(out) from=200n to=1u
    let bad = 0
    if off_level > 0.1 * $logic
      let bad = 1
    end
    let failures = failures + bad
    let combinations = combinations + 1
    echo "case t=$temperature logic=$logic rail=0: out at most $&off_level V, failed $&bad"
    if off_level > off_worst
      let off_worst = off_level
    end
  end
end

let delay_ns = delay_worst * 1e9
let logic_static_na = logic_worst * 1e9
let rail_off_out_mv = off_worst * 1e3
echo "worst delay at $delay_case"
echo "delay_ns = $&delay_ns"
echo "logic_static_na = $&logic_static_na"
echo "rail_off_out_mv = $&rail_off_out_mv"
echo "failures = $&failures"
echo "combinations = $&combinations"
.endc
.end
