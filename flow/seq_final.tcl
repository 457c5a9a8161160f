# Sequencer corner report
# Sourced by the flow after its final report, with the SPEF and both corners loaded.

# Write each corner's worst slack
set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]
puts $channel "time unit [sta::unit_scale_suffix time]"
foreach corner $::env(CORNERS) {
    foreach {check path} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$path]
        puts $channel "corner $corner $check slack [format %.4f $slack]"
    }
}
close $channel

# Write each corner's worst paths beside it
set paths $::env(REPORTS_DIR)/6_corners_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
    foreach path {max min} {
        report_checks -corner $corner -path_delay $path -format full_clock_expanded \
            -fields {slew cap} -digits 3 >> $paths
    }
}
