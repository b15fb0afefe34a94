# idac8_logic slack of each corner

# Write the worst setup and hold slack of each corner
# The flow's own metrics give one figure over all corners, which hides which corner binds.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts $report [format "%s setup_slack_ns %.4f" $corner $setup]
    puts $report [format "%s hold_slack_ns %.4f" $corner $hold]
}
close $report

# Write the worst slack of the paths from d[*] of each corner
# The datasheet turns these into the setup and hold times at the pins, against the input delays of the SDC.
set report [open $::env(REPORTS_DIR)/6_input_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {kind name} {max d_setup_slack_ns min d_hold_slack_ns} {
        set ends [find_timing_paths -from [get_ports {d[*]}] -path_delay $kind -scenes $corner]
        if {[llength $ends] != 1} {
            error "corner $corner: [llength $ends] $kind paths from d\[*\], one expected"
        }
        puts $report [format "%s %s %.4f" $corner $name [get_property [lindex $ends 0] slack]]
    }
}
close $report
