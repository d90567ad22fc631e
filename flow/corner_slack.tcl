# worst setup and hold slack of each corner, in ns
# report_worst_slack takes no corner in this OpenSTA, so its per-scene call is used
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check kind} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [expr {[sta::worst_slack_scene $scene $kind] * 1e9}]]
  }
}
close $report
