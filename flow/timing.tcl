set corner $::env(CORNER)

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# CHECKS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

puts "setup_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_${corner}_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
