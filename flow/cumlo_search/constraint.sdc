current_design cumlo_search

# 8 MHz
set clk_period 125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max [expr $clk_period * 0.2] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr $clk_period * 0.2] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
