# Cavot trim timing repair after the clock tree

# restate the constraints with the divided clock
set ::clock_tree_built 1
read_sdc $::env(CAVOT_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
