# this corner's Liberty alone
set corner $::env(PHELDO_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(PHELDO_SDC)

# read after the SDC, since a load set before the parasitics is otherwise timed wrongly
read_spef $::env(RESULTS_DIR)/6_final.spef

if {![check_setup -verbose]} {
  error "slack: the constraints leave some paths unchecked at the $corner corner"
}

set report [open $::env(PHELDO_REPORT) w]
puts $report "setup_ns = [format %.4f [worst_slack -max]]"
puts $report "hold_ns = [format %.4f [worst_slack -min]]"
close $report

report_checks -path_delay min_max -format full_clock_expanded -digits 3
