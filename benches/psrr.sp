broadrailref psrr: rail to VREF rejection into the load

.include netlist/brr_reference.spice
.include benches/brr_search_drive.spice
.include benches/brr_nodeset.spice

Vdd vdd 0 dc {vdd} ac 1
Vlogic vdd_logic 0 {vdd_logic}
Cload vref 0 {cload}
Xdrive vdd 0 vdd_logic trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb track_a_h track_a_hb
+ track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb
+ brr_search_drive
Xtop vdd 0 vdd_logic vref trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb track_a_h track_a_hb
+ track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h d0_hb d1_hb d2_hb d3_hb d4_hb
+ decision_h bias_ok_h brr_reference


.control
ac dec 20 1 10meg
let rejection = -db(v(vref))
meas ac psrr_10hz_db find rejection at=10
meas ac psrr_1mhz_db find rejection at=1e6
meas ac psrr_worst_db min rejection from=1 to=10e6
.endc
.end
