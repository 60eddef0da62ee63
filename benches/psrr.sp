broadrailref psrr: rail to VREF rejection into the load, after ready

.include benches/brr_dc_reference.spice

Vdd vdd 0 dc {vdd} ac 1

.include benches/brr_search.spice

.control
if search_steps < 64
  quit 1
end

* after ready: final code, both holds open
alter v.xdrive.vtrack dc = 0
ac dec 20 1 10meg
let points = 0
let points = length(frequency)
if points < 141
  echo "Error: the ac sweep after ready gave $&points of 141 points"
  quit 1
end
let rejection = -db(v(vref))
wrdata psrr.txt rejection

* A failed measure keeps the value it had, so each starts below any rejection.
let at_10hz = -1
let at_1mhz = -1
let worst = -1
meas ac at_10hz find rejection at=10
meas ac at_1mhz find rejection at=1e6
meas ac worst min rejection from=1 to=10e6
if at_10hz < 0 or at_1mhz < 0 or worst < 0
  echo "Error: a rejection measure failed"
  quit 1
end
echo "code = $code"
echo "psrr_10hz_db = $&at_10hz"
echo "psrr_1mhz_db = $&at_1mhz"
echo "psrr_worst_db = $&worst"
.endc
.end
