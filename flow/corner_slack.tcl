# worst slack at each corner

# Write the path group slacks of each corner on their own. The flow's
# metrics give only the worst over all corners.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set channel [open $report a]
        puts $channel "Corner: $corner\nPath delay: $delay"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
