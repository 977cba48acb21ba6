# ----------------------------------------------------------------------------
# corner_slack.tcl  Setup and hold slack of the routed decoder
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- design
# Run by the flow's own "run" target, so that load_design reads both corners'
# Liberty and the SDC that the flow wrote, derate included.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# ---------------------------------------------------------------- reports
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set path_report  $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete -force $slack_report $path_report

foreach corner $::env(CORNERS) {
  foreach report [list $slack_report $path_report] {
    set stream [open $report a]
    puts $stream "corner $corner"
    close $stream
  }
  report_checks -scenes $corner -path_delay min_max -format end \
    -digits 4 -no_line_splits >> $slack_report
  report_checks -scenes $corner -path_delay min_max \
    -fields {slew cap input net fanout} -digits 4 >> $path_report
}
