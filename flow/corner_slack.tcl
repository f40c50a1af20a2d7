# Worst setup and hold slack at each corner, on the final netlist with its SPEF

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $slack_report w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
        if {[llength $paths] == 0} {
            close $out
            file delete $slack_report
            error "no $check path at corner $corner"
        }
        set worst [lindex $paths 0]
        puts $out [format "%s %s %s %s" $corner $check \
            [sta::format_time [$worst slack] 4] [get_full_name [$worst pin]]]
    }
}
close $out
