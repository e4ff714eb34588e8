# ROUTED BLOCK AT BOTH CORNERS
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# The extraction has one process corner, and each timing corner reads it. A single read without -corner
# gave the fast corner 37 ps more setup slack on this block.
foreach corner {slow fast} {
  read_spef -corner $corner $::env(FLOW_RESULTS)/6_final.spef
}
report_parasitic_annotation -report_unannotated

# WORST PATHS
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
check_setup -verbose

# FIGURES
set_cmd_units -time ns
foreach corner {slow fast} {
  puts "figure setup $corner [worst_slack -corner $corner -max]"
  puts "figure hold $corner [worst_slack -corner $corner -min]"
}
puts "figure antenna_nets [check_antennas]"
