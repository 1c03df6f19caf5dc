# Routed sequencer timing at one corner

foreach name {FLOW_RESULTS FLOW_LIB FLOW_SDC FLOW_REPORT FLOW_PATHS} {
  if { ![info exists ::env($name)] } {
    puts stderr "corner_timing: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)

# Load the routed block with one Liberty corner
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Annotate the flow's extraction, else estimate from the global routes
if { [file exists $results/6_final.spef] } {
  read_spef $results/6_final.spef
} else {
  puts "corner_timing: no 6_final.spef, estimating parasitics from the global routes"
  estimate_parasitics -global_routing
}

# Derate late paths 5% slower and early paths 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Write the paths to read and the worst slacks to parse
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $::env(FLOW_PATHS)
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $::env(FLOW_PATHS)
report_worst_slack -max -digits 4 > $::env(FLOW_REPORT)
report_worst_slack -min -digits 4 >> $::env(FLOW_REPORT)

# Check antennas in one session only
if { [info exists ::env(FLOW_ANTENNA_REPORT)] } {
  check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)
}
