# Slack of each corner

set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt

# Record the time unit of the report
set stream [open $corner_report w]
puts $stream "time unit [sta::unit_scale_abbrev_suffix time]"
close $stream

# Write the worst path of each group at each corner
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set stream [open $corner_report a]
    puts $stream "\n==== $corner $check"
    close $stream
    report_checks -path_delay $path_delay -corner $corner -group_path_count 1 \
      -digits 4 -format full_clock_expanded >> $corner_report
  }
}
