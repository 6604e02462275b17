set report [open $::env(REPORTS_DIR)/6_final_checks.rpt w]

# worst slack at each corner
# Setup includes the reset's recovery checks and hold its removal checks.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack]
    if { [llength $ends] == 0 } {
      error "no $check path at corner $corner"
    }
    puts $report "slack $corner $check [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}

puts $report "antenna_nets [check_antennas]"
close $report
