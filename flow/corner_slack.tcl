# worst setup at the slow corner, worst hold at the fast one
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach {corner kind} {slow max fast min} {
  set path [lindex [find_timing_paths -corner $corner -path_delay $kind -sort_by_slack] 0]
  if { $path == "" } {
    error "no $kind path at corner $corner"
  }
  puts $out [format "%s %s slack_ps %.2f endpoint %s" $corner $kind [$path slack] \
    [get_full_name [$path pin]]]
}
close $out
