# one library corner, named by HYALO_CORNER, on the routed block
set corner $::env(HYALO_CORNER)
set results $::env(HYALO_RESULTS)

foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $results/6_final.odb

# read before the SDC, so that the port budgets count from the extracted
# tree, and again after it
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(HYALO_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
check_setup -verbose

puts "slack $corner setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack $corner hold [sta::format_time [sta::worst_slack_cmd min] 4]"
