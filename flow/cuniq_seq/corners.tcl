# POST_FINAL_REPORT_TCL: the worst slack of each timing corner after routing, with the flow's
# extracted parasitics and the SDC's derates. The flow's own figures give only the worst over
# all corners; flow/run.py reads this report, one line a corner and check:
#   CORNER setup SLACK_NS   (max paths: setup, recovery, path delays)
#   CORNER hold SLACK_NS    (min paths: hold, removal)
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -max -corner $corner]"
  puts $report "$corner hold [sta::worst_slack -min -corner $corner]"
}
close $report
