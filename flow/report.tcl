set results $::env(RESULTS_DIR)
set corners {slow fast}

define_corners {*}$corners
foreach corner $corners {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/5_route.odb
read_sdc $results/5_route.sdc
set_propagated_clock [all_clocks]

# parasitics of the routed wires, extracted as in the flow's final report
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $results/5_route.spef
read_spef $results/5_route.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(REPORTS_DIR)/5_route_timing.rpt
file delete $report
foreach corner $corners {
  foreach {check delay} {setup max hold min} {
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap fanout} >> $report
    set worst {}
    foreach path [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 1] {
      set slack [$path slack]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { error "no $check path at corner $corner" }
    puts [format "slack %s %s %.4f" $corner $check [expr {$worst * 1e9}]]
  }
}
