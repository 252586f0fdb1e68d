set ::clock_tree_built 1
source $::env(AUTSWING_SDC)

# REPAIR
repair_timing_helper

source [file join [file dirname [info script]] .. padding.tcl]
detailed_placement
check_placement -verbose
