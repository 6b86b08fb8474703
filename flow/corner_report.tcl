# Slack at each corner and unrouted nets

# Runs after the flow's final report, on the routed block with its extracted parasitics and the
# derated SDC, and writes 6_corners.rpt beside the flow's own reports
set report_path $::env(REPORTS_DIR)/6_corners.rpt
set report [open $report_path w]

# Worst slack at each corner
# Take the path end's slack, because the bare path's slack read wrong here for recovery and hold checks
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] 0]
    if { $worst == "" } {
      close $report
      file delete $report_path
      error "no $check path at the $corner corner"
    }
    puts $report "corner $corner $check [sta::format_time [$worst slack] 4]"
  }
}

# Unrouted nets
# Count every signal net with two pins or more that has no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted nets $unrouted"

close $report
puts "Wrote $report_path"
