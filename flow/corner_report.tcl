# Final timing at each corner

# Write the worst setup and hold paths of each group, one corner at a time.
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_final_$corner.rpt
  set stream [open $report w]
  puts $stream "corner $corner setup"
  close $stream
  report_checks -scenes $corner -path_delay max -group_path_count 1 \
    -format full_clock_expanded -digits 3 >> $report
  set stream [open $report a]
  puts $stream "corner $corner hold"
  close $stream
  report_checks -scenes $corner -path_delay min -group_path_count 1 \
    -format full_clock_expanded -digits 3 >> $report
  puts "Wrote $report"
}
