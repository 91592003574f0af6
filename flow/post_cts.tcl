# The flow unsets SDC_FILE before CTS, so the constraints come under a name of our own.
set ::clock_tree_built 1
read_sdc $::env(FESK_CAL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
