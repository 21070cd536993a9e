# Worst slack of each corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $corner_report w]
close $channel

# Write each path group's slack per corner and check
# The flow's own worst slack merges the corners, so each one is reported here.
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        set channel [open $corner_report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -scenes $corner -path_delay $check -format slack_only -digits 4 >> $corner_report
    }
}
