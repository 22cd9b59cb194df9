# Ricora counter slack at each corner

# The flow sources this file inside a procedure, so nothing here is global.
proc corner_report_title { report title } {
  set channel [open $report a]
  puts $channel "\n=========================================================================="
  puts $channel "finish $title"
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

proc write_corner_report { report } {
  close [open $report w]

  # Units
  # report_units writes to the log only.
  corner_report_title $report "units"
  set channel [open $report a]
  puts $channel "time [sta::unit_scale_abbrev_suffix time]"
  close $channel

  # Worst endpoint of each path group
  # The stock final report gives the worst slack over both corners only, so each corner is reported on its own.
  foreach corner $::env(CORNERS) {
    foreach delay {max min} {
      corner_report_title $report "report_checks -path_delay $delay -scenes $corner"
      report_checks -path_delay $delay -scenes $corner -format end -digits 4 -no_line_splits >> $report
    }
  }
}

write_corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
