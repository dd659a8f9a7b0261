# Timing repair once the tree is built, against the SDC with propagated clocks.
set ::clock_tree_built 1
source $::env(MAUCAP_SDC)
source $::env(MAUCAP_ROOT)/flow/padding.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
