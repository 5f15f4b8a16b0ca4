# ============================================================================
# corners.tcl            Worst setup and hold paths at each corner
# ============================================================================

# Runs at the end of the flow's final report, on the extracted parasitics.
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

proc corners_section { report title body } {
  set channel [open $report a]
  puts $channel "\n==== $title"
  close $channel
  sta::redirect_file_append_begin $report
  set failed [catch { uplevel 1 $body } message]
  sta::redirect_file_end
  if { $failed } {
    error $message
  }
}

corners_section $report "units" { report_units }

foreach corner $::env(CORNERS) {
  corners_section $report "$corner setup" {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4
  }
  corners_section $report "$corner hold" {
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4
  }
}

corners_section $report "check_setup" { check_setup -verbose }
corners_section $report "end" {}
