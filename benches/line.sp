broadrailref line: VREF over the rail range

.include benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

.control
dc vdd 2.97 3.63 0.03
let span = 1000*(vecmax(v(vref)) - vecmin(v(vref)))
let vlow = v(vref)[0]
let vhigh = v(vref)[length(v(vref)) - 1]
echo "vref_low_v = $&vlow"
echo "vref_high_v = $&vhigh"
echo "delta_mv = $&span"
.endc
.end
