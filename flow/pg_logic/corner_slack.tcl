# Worst slack at each corner

# write one line for each check and corner, from the routed design and its extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
    if { [llength $paths] == 0 } {
      close $report
      error "no $check path at the $corner corner"
    }
    set worst [lindex $paths 0]
    set endpoint [get_full_name [get_property $worst endpoint]]
    puts $report "$check $corner [sta::format_time [$worst slack] 4] $endpoint"
  }
}
close $report
