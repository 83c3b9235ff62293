# ROUTED BLOCK AT ONE CORNER
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# check_setup returns 1 when every port and endpoint is constrained
set unconstrained [expr {[check_setup -verbose] ? 0 : 1}]

# FIGURES
puts "setup_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
# The kit's Liberty sets no fanout limit, and OpenSTA's fanout count crashes without one.
puts "electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]"
puts "unconstrained $unconstrained"
