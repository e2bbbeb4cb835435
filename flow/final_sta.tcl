# Timing of the routed block

set results $::env(KATLIX_RESULTS)

# Routed layout, both corners and the extracted parasitics
read_db $results/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_spef $results/6_final.spef

# Constraints against the built tree
set ::clock_tree_built 1
source $::env(KATLIX_SDC)
set_propagated_clock [all_clocks]

# Worst paths and slacks of each corner
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 4 -fields {slew cap}
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 4 -fields {slew cap}
    puts "corner $corner setup_slack [format %.4f [sta::worst_slack -max -corner $corner]]"
    puts "corner $corner hold_slack [format %.4f [sta::worst_slack -min -corner $corner]]"
}
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
