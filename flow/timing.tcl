# The routed sequencer timed at one corner alone: openroad -exit flow/timing.tcl, with
# MAUCAP_ODB, MAUCAP_SPEF, MAUCAP_LIB and MAUCAP_SDC set.
foreach name {MAUCAP_ODB MAUCAP_SPEF MAUCAP_LIB MAUCAP_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "timing.tcl: $name is not set or not readable"
    exit 1
  }
}
read_liberty $::env(MAUCAP_LIB)
read_db $::env(MAUCAP_ODB)
set ::clock_tree_built 1
read_sdc $::env(MAUCAP_SDC)
read_spef $::env(MAUCAP_SPEF)
puts "check_setup:"
check_setup -verbose
puts "end check_setup"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
