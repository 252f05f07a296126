# Worst setup and hold slack at each corner, in ns
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $path w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "$corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
close $report
puts "Wrote $path"
