# DESIGN
set corners {slow fast}
define_corners {*}$corners
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
report_units

# WHOLE DESIGN
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
check_antennas

# EACH CORNER
foreach corner $corners {
  puts "corner $corner max"
  report_checks -path_delay max -corner $corner -format slack_only -digits 4
  puts "corner $corner min"
  report_checks -path_delay min -corner $corner -format slack_only -digits 4
  puts "corner $corner electrical"
  report_check_types -max_slew -max_capacitance -max_fanout -violators -corner $corner
}
puts "end of report"
