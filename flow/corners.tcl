set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# worst path end of every group, clk and asynchronous, at each corner
foreach corner $::env(CORNERS) {
  puts $report "$corner liberty [join $::env([string toupper $corner]_LIB_FILES)]"
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack]
    if { [llength $ends] == 0 } {
      error "no $check paths at corner $corner"
    }
    set worst [lindex $ends 0]
    puts $report "$corner ${check}_slack_ns [sta::format_time [$worst slack] 4] [get_full_name [$worst pin]]"
  }
}

puts $report "antenna_nets [check_antennas]"
puts $report "max_slew [sta::max_slew_violation_count]"
puts $report "max_capacitance [sta::max_capacitance_violation_count]"
puts $report "max_fanout [sta::max_fanout_violation_count]"

close $report
