# worst setup at the slow corner, worst hold at the fast one
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach {corner kind} {slow max fast min} {
  set path [lindex [find_timing_paths -corner $corner -path_delay $kind -sort_by_slack] 0]
  if { $path == "" } {
    error "no $kind path at corner $corner"
  }
  # format_time gives the SDC's unit (ps); the path's own slack is in seconds
  puts $out [format "%s %s slack_ps %s endpoint %s" $corner $kind \
    [sta::format_time [$path slack] 3] [get_full_name [$path pin]]]
}
close $out
