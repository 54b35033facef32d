# Corner slack report

set report_name $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_name w]

# Write the worst slack of each corner
# Both corners read the final report's one extraction, made with the kit's nominal rules.
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -scene $corner $min_max]
    puts $report [format "%s %s %.4f" $corner $check $slack]
  }
}
close $report

# Append the worst paths of each corner
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap fanout} >> $report_name
}
