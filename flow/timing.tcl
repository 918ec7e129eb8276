# DESIGN
# one corner's Liberty alone, so that no clock latency mixes corners
foreach library $::env(TIMING_LIBRARIES) {
  read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# REPORTS
set reports $::env(TIMING_REPORTS)
report_units
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 1 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 1 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

# FIGURES
# times in seconds, read by lomswallowpll/flow.py
puts "figure setup_slack [sta::worst_slack_cmd max]"
puts "figure hold_slack [sta::worst_slack_cmd min]"
puts "figure setup_violations [sta::endpoint_violation_count max]"
puts "figure hold_violations [sta::endpoint_violation_count min]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
if { $::env(TIMING_ANTENNAS) } {
  puts "figure antenna_violations [check_antennas -report_file $reports/antennas.rpt]"
}
