# ----------------------------------------------------------------------------
# corner_report.tcl   worst slack by corner, antenna count
# ----------------------------------------------------------------------------

# The stock reports give the worst slack over both corners, and setup only.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# slack by corner
foreach corner $::env(CORNERS) {
    puts $report [format "corner %-6s setup %12.4f hold %12.4f" $corner \
        [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}

# antennas on the filled layout
puts $report [format "antenna nets %d" [check_antennas]]

close $report
