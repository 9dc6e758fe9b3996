# Timing repair on the built tree
# Replaces the stock repair of the CTS step (SKIP_CTS_REPAIR_TIMING), so that it runs
# on the SDC read again with the clock propagated.
set ::clock_tree_built 1
source $::env(FINSTEP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
