# Sign-off timing of the routed self-test controller at one corner
#
# openroad -no_init -exit report.tcl, with BIST_ODB, BIST_SPEF, BIST_LIB,
# BIST_SDC and BIST_REPORT in the environment.

read_db $::env(BIST_ODB)
foreach lib $::env(BIST_LIB) {
  read_liberty $lib
}

# The constraints measure the clock arrival on the extracted tree, and a load
# set after the parasitics is timed wrongly until they are read again.
read_spef $::env(BIST_SPEF)
set ::clock_tree_built 1
read_sdc $::env(BIST_SDC)
read_spef $::env(BIST_SPEF)

proc captured {args} {
  with_output_to_variable text $args
  return [string trimright $text]
}

set report [open $::env(BIST_REPORT) w]

# Constraints as applied
write_sdc -no_timestamp $::env(BIST_REPORT).sdc

puts $report "== check_setup"
puts $report [captured check_setup -verbose]
puts $report "== setup"
puts $report [captured report_worst_slack -max -digits 4]
puts $report "== hold"
puts $report [captured report_worst_slack -min -digits 4]
puts $report "== routing markers"
set markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
  incr markers [$category getMarkerCount]
}
puts $report "markers $markers"
close $report

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
