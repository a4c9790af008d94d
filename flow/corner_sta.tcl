# Timing of the routed sequencer at one corner

read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design wake_seq
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Check the constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# List every endpoint with its slack
report_checks -unconstrained -path_delay min_max -format end -group_path_count 1000 -digits 3

# Write the worst paths in full
report_checks -path_delay max -group_path_count 3 -digits 3 > $::env(PATHS)
report_checks -path_delay min -group_path_count 3 -digits 3 >> $::env(PATHS)
