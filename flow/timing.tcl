# one corner per session
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
