# Timing of the routed tx_control at one corner

# The flow loads both corners in one OpenROAD run and keeps only the worse
# figure, so each corner is loaded here on its own.
foreach name {CORNER LIB_FILE RESULTS_DIR SDC REPORT} {
    set $name $::env($name)
}

# Load the routed design and its parasitics
read_db $RESULTS_DIR/6_final.odb
read_liberty $LIB_FILE
read_sdc $SDC
read_spef $RESULTS_DIR/6_final.spef
set_propagated_clock [all_clocks]

# Write the worst slacks and their paths
set channel [open $REPORT w]
puts $channel "corner $CORNER"
puts $channel "liberty [file tail $LIB_FILE]"
puts $channel "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $channel "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
close $channel
report_checks -path_delay max -format full_clock_expanded >> $REPORT
report_checks -path_delay min -format full_clock_expanded >> $REPORT
check_setup -verbose >> $REPORT
