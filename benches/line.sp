broadrailref line: VREF over the rail range, after ready

.include benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

.include benches/brr_search.spice

* KLU takes about a quarter off the operating point and the sweep on this size.
.options klu

.control
if search_steps < 64
  quit 1
end

* after ready: final code, both holds open
alter v.xdrive.vtrack dc = 0
dc vdd 2.97 3.63 0.03
let points = 0
let points = length(v(vref))
if points ne 23
  echo "Error: the rail sweep after ready gave $&points of 23 points"
  quit 1
end

let span = 1000*(vecmax(v(vref)) - vecmin(v(vref)))
let vlow = v(vref)[0]
let vhigh = v(vref)[length(v(vref)) - 1]
echo "code = $code"
echo "vref_low_v = $&vlow"
echo "vref_high_v = $&vhigh"
echo "delta_mv = $&span"
.endc
.end
