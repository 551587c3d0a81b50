# one corner's libraries alone, as sign-off times them
foreach lib $::env(LIBERTY) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
# every flop clocked from the clk port, through cumlo_keep's gate of en where there is one: a flop
# that the clock does not reach is not timed at all
set flops [llength [all_registers]]
set clocked [llength [all_registers -clock [get_clocks clk]]]
if {$flops == 0 || $clocked != $flops} { error "$clocked of $flops flops clocked by clk" }
puts "flops $flops clocked by clk"
puts "slack [sta::worst_slack -max] [sta::worst_slack -min]"
