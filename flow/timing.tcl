read_db $::env(FLOW_RESULTS)/6_final.odb

# Load one Liberty corner per session, so that no latency or slew of the
# other corner leaks into the slacks.
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST SLACK OF EACH PATH GROUP
puts "setup slacks"
report_checks -path_delay max -format slack_only -digits 4
puts "end of setup slacks"
puts "hold slacks"
report_checks -path_delay min -format slack_only -digits 4
puts "end of hold slacks"
