broadrailref core: VREF at the operating point, brr_core from its layout

.include netlist/brr_startup.spice
.include netlist/brr_current_amp.spice
.include netlist/brr_offset_dac.spice
.include netlist/brr_comparator.spice
.include netlist/brr_level_up.spice

.include benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

.control
* trim code 32, DAC code 16, swap low
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
