# ------------------------------------------------------------------------------------------
# corner_report.tcl  Worst slack of each check at its own corner
# ------------------------------------------------------------------------------------------
# The flow's own report gives the worst slack over both corners together. This one gives
# setup at the slow corner and hold at the fast one, each path group's worst endpoint and
# then the worst path in full, for benches/flow.py.
set report $::env(REPORTS_DIR)/6_corners.rpt

proc corner_section {report title} {
  set out [open $report a]
  puts $out "\n== $title =="
  close $out
}

close [open $report w]

# Setup, slow corner
corner_section $report "setup slow"
report_checks -path_delay max -scenes slow -group_path_count 1 -sort_by_slack -format end -no_line_splits >> $report

# Hold, fast corner
corner_section $report "hold fast"
report_checks -path_delay min -scenes fast -group_path_count 1 -sort_by_slack -format end -no_line_splits >> $report

# Worst paths
corner_section $report "setup slow path"
report_checks -path_delay max -scenes slow -format full_clock_expanded -fields {slew cap fanout} >> $report
corner_section $report "hold fast path"
report_checks -path_delay min -scenes fast -format full_clock_expanded -fields {slew cap fanout} >> $report

# Constraints left open
corner_section $report "check_setup"
check_setup -verbose >> $report
