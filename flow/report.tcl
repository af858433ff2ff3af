# Wake-up sequencer timing and antenna report

# load the routed block at the slow and fast corners
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# The project's SDC carries the 5% early and late derates.
read_sdc $::env(PROJECT_ROOT)/flow/wake_sequencer.sdc
set_propagated_clock [all_clocks]

# report the worst slack of each corner
foreach corner {slow fast} {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        puts "report: no timed path at the $corner corner"
        exit 1
    }
    puts [format "report: %s corner, setup slack %.4f ns, hold slack %.4f ns" $corner $setup $hold]
}
report_checks -path_delay min_max -format full_clock_expanded -digits 4

# count antenna violations on the final layout
puts "report: antenna violations [check_antennas]"
