# Durqan logic: antennas and worst slack of the routed block at each corner
# Reads RESULTS (the flow's results folder) and the Liberty of each corner from the environment.

read_db $::env(RESULTS)/6_final.odb

# both corners in one session
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# antennas on the routed nets
puts "antenna_nets [check_antennas]"

# worst slack, setup and hold
foreach corner {slow fast} {
  puts "slack $corner setup [sta::worst_slack -max -corner $corner]"
  puts "slack $corner hold [sta::worst_slack -min -corner $corner]"
}
