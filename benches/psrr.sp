broadrailref psrr: rail to VREF rejection into the load

.include benches/brr_dc_reference.spice

Vdd vdd 0 dc {vdd} ac 1

.control
ac dec 20 1 10meg
let rejection = -db(v(vref))
wrdata psrr.txt rejection
meas ac psrr_10hz_db find rejection at=10
meas ac psrr_1mhz_db find rejection at=1e6
meas ac psrr_worst_db min rejection from=1 to=10e6
.endc
.end
