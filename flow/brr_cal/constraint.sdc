# brr_cal timing constraints
create_clock -name clk -period 1000 [get_ports clk]
set_input_transition 0.3 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# bias_ok and decision are resynchronised in the rtl, so a plain budget against clk is enough.
# The rtl does not synchronise the release of rst_n, so its recovery and removal are timed from it.
set_input_delay -clock clk -max 200 [get_ports {rst_n bias_ok decision}]
set_input_delay -clock clk -min 2 [get_ports {rst_n bias_ok decision}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rst_n]

# The level-down shifters' thick-oxide inverters give slow edges on 1.2 V.
set_input_transition 1.0 [get_ports {bias_ok decision}]

# outputs to the level-up shifters
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
