# The stock report gives only the worst slack over all corners. This runs after it, on the same
# extracted parasitics.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  puts $report "corner $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "corner $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report
