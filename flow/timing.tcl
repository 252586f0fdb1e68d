read_db $::env(FLOW_ODB)
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}

set ::clock_tree_built 1
source $::env(AUTSWING_SDC)
read_spef $::env(FLOW_SPEF)

# The constraints carry the same derate; it is set here again so that the figure printed
# is the derate that this timing used.
set derate [expr {$::env(FLOW_DERATE_PCT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# SLACK
puts "corner $::env(FLOW_CORNER)"
puts -nonewline "setup "
report_worst_slack -max -digits 4
puts -nonewline "hold "
report_worst_slack -min -digits 4

# CHECKS
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4

if {$::env(FLOW_ANTENNAS)} {
  check_antennas
}
