# LOAD
read_db $::env(FESK_CAL_ODB)
foreach liberty $::env(FESK_CAL_LIBERTY) {
    read_liberty $liberty
}

# The port budgets pick their reference register from the routed tree, so the parasitics are
# read before the SDC. They are read again after it because set_load in the SDC is timed
# wrongly until then.
read_spef $::env(FESK_CAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FESK_CAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FESK_CAL_SPEF)

if {abs([sta::time_sta_ui 1e-9] - 1.0) > 1e-6} {
    error "the session's time unit is not 1 ns"
}

# TIMING
set side $::env(FESK_CAL_SIDE)
check_setup -verbose > $::env(FESK_CAL_SETUP_CHECK)
report_checks -path_delay $side -sort_by_slack -group_path_count 5 -fields {slew cap input_pins} \
    -digits 3 > $::env(FESK_CAL_PATHS)

# SIZE
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set die [$block getDieArea]
set core [$block getCoreArea]

set figures [open $::env(FESK_CAL_FIGURES) w]
puts $figures "slack_$side [format %.4f [worst_slack -$side]]"
puts $figures "cells $cells"
puts $figures "cell_area_um2 [format %.2f $cell_area]"
puts $figures "die_um [format %.3f [ord::dbu_to_microns [$die dx]]] [format %.3f [ord::dbu_to_microns [$die dy]]]"
puts $figures "core_um [format %.3f [ord::dbu_to_microns [$core dx]]] [format %.3f [ord::dbu_to_microns [$core dy]]]"
close $figures
