# Worst slack of each corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $corner_report w]
close $channel

# Add ss_n40C_1v60 as a third scene for this report
# define_scene needs a library already read, so the scene starts from the slow
# one and read_liberty -corner then gives it the cold cells. Its slacks match a
# session that reads the cold library alone.
set slow_library [get_name [lindex [get_libs *ss_100C_1v60*] 0]]
define_scene cold -mode [sta::cmd_mode_name] -liberty $slow_library
read_liberty -corner cold $::env(COLD_LIB_FILES)
read_spef -corner cold $::env(RESULTS_DIR)/6_final.spef

# Write each path group's slack per corner and check
# The flow's own worst slack merges the corners, so each one is reported here.
foreach corner [concat $::env(CORNERS) cold] {
    foreach check {max min} {
        set channel [open $corner_report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -scenes $corner -path_delay $check -format slack_only -digits 4 >> $corner_report
    }
}
