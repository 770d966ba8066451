# Routed controller timing at one corner

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Read the constraints as after the tree, then the parasitics again for the SDC's loads
set ::clock_tree_built 1
source $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# Hold the figures to the derate and propagated clocks whatever the SDC sets
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report
report_units
puts "check_setup: begin"
check_setup -verbose
puts "check_setup: end"
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Crossings, each bounded by a path delay of its own rather than by the clocks' edges
foreach {from to} {ref_clk fb fb ref_clk} {
  set ends [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay max \
    -group_path_count 10000 -endpoint_path_count 1]
  set bounded 0
  set worst inf
  foreach end $ends {
    if {[$end is_path_delay]} { incr bounded }
    set worst [expr {min($worst, [sta::time_sta_ui [$end slack]])}]
  }
  puts [format "crossing %s %s endpoints %d bounded %d worst %.4f" $from $to [llength $ends] $bounded $worst]
}
puts "timing: done"
