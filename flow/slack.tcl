# one corner's libraries alone, as sign-off times them
foreach lib $::env(LIBERTY) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
puts "slack [sta::worst_slack -max] [sta::worst_slack -min]"
