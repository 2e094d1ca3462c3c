# Timing repair after the clock tree, with the project's SDC and propagated clocks
set ::clock_tree_built 1
read_sdc $::env(TUNE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
