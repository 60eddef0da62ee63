broadrailref stability: local and global loop gains by Tian's probe, after ready
.include header.spice
.include open.spice

Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}
Xdrive vdd 0 vdd_logic trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb track_a_h track_a_hb
+ track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb
+ brr_search_drive
Xtop chain isense isense_amp vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb
+ track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h
+ d0_hb d1_hb d2_hb d3_hb d4_hb decision_h bias_ok_h brr_reference_open

* Tian probes, the receiving side is the positive node
Vlocal chain vref dc 0 ac 0
Ilocal 0 chain dc 0 ac 0
Vglobal isense_amp isense dc 0 ac 0
Iglobal 0 isense_amp dc 0 ac 0

.control
set num_threads=1
.endc

.include search.spice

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
echo "code = $code"
echo "vref_v = $&v(vref)"

* Each ac below solves its own operating point. One that fails leaves the last
* plot current, so every sweep is checked for a plot of its own.
set last_plot = $curplot

* local loop, broken at the chain top
alter vlocal acmag = 1
ac dec 20 1 100meg
strcmp unchanged $curplot $last_plot
if $unchanged = 0
  echo "Error: ac sweep 1 of the local loop failed"
  quit 1
end
set last_plot = $curplot
let v1 = v(chain)
let i1 = i(vlocal)
alter vlocal acmag = 0
alter ilocal acmag = 1
ac dec 20 1 100meg
strcmp unchanged $curplot $last_plot
if $unchanged = 0
  echo "Error: ac sweep 2 of the local loop failed"
  quit 1
end
set last_plot = $curplot
let v2 = v(chain)
let i2 = i(vlocal)
let t = -1/(1-1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let tdb = db(t)
let tph = cph(t)*180/pi
let dcgain = tdb[0]
let ugf_hz = -1
let phase_deg = 1e30
meas ac ugf_hz when tdb=0
meas ac phase_deg find tph when tdb=0
if ugf_hz < 0 or phase_deg > 1e29
  echo "Error: the local loop gain has no unity crossing"
  quit 1
end
let pm = 180 + phase_deg
echo "local_dc_gain_db = $&dcgain"
echo "local_ugf_hz = $&ugf_hz"
echo "phase_margin_deg = $&pm"
alter ilocal acmag = 0

* global loop, broken at isense
alter vglobal acmag = 1
ac dec 20 1 100meg
strcmp unchanged $curplot $last_plot
if $unchanged = 0
  echo "Error: ac sweep 1 of the global loop failed"
  quit 1
end
set last_plot = $curplot
let v3 = v(isense_amp)
let i3 = i(vglobal)
alter vglobal acmag = 0
alter iglobal acmag = 1
ac dec 20 1 100meg
strcmp unchanged $curplot $last_plot
if $unchanged = 0
  echo "Error: ac sweep 2 of the global loop failed"
  quit 1
end
let v4 = v(isense_amp)
let i4 = i(vglobal)
let tg = -1/(1-1/(2*(ac3.i3*v4 - ac3.v3*i4) + ac3.v3 + i4))
let tgdb = db(tg)
let gpeak = vecmax(tgdb)
echo "global_gain_db = $&gpeak"
.endc
.end
