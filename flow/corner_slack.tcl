# Worst setup and hold slack of each corner on the extracted final layout,
# one line each, for flow/flow.py
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1] 0]
    if { $path == "" } {
      puts $report "$check $corner none"
    } else {
      puts $report "$check $corner [format %.4f [get_property $path slack]]"
    }
  }
}
close $report
