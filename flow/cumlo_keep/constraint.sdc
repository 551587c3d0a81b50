current_design cumlo_keep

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

# keep's clock is gated by en through an AND (net gclk, R4-3); clk's clock propagates through it to
# every flop. en is a pin, asynchronous to clk: its rise while clk is high may make a runt first edge,
# which the third release flop absorbs (R4-10), and its fall ends a high phase early, after the rising
# edge that every flop takes. So the AND's inferred clock-gating check on en, which would hold en to
# the low phase of clk, is not one of the design's; every other path from en keeps its input delay.
set gclk_driver [get_pins -of_objects [get_nets gclk] -filter "direction == output"]
if {[llength $gclk_driver] != 1} { error "constraint.sdc: net gclk has no single driver" }
set gclk_en {}
foreach pin [get_pins -of_objects [get_cells -of_objects $gclk_driver] -filter "direction == input"] {
  if {[get_full_name [get_nets -of_objects $pin]] eq "en"} { lappend gclk_en $pin }
}
if {[llength $gclk_en] != 1} { error "constraint.sdc: the gate of gclk does not take en directly" }
set_false_path -from [get_ports en] -through $gclk_en
