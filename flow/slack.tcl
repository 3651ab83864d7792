source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 \
    > $::env(REPORTS_DIR)/slack_max_$corner.rpt
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 \
    > $::env(REPORTS_DIR)/slack_min_$corner.rpt
}
