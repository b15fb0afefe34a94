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
