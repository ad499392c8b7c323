# Sign-off figures of the routed block at one corner

set results $::env(RESULTS_DIR)
set corner $::env(REPORT_CORNER)

# Load the corner and the routed design
read_liberty $::env([string toupper $corner]_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(BIST_SDC_FILE)
set_propagated_clock [all_clocks]

# Print worst slack
report_checks -path_delay max -format end
report_checks -path_delay min -format end
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"

# Count antenna violations and unrouted nets
puts "antenna_nets [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {[$net getSigType] eq "SIGNAL" && $pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"
