# The port delays count from the built tree, so the constraints are read
# again before the timing repair that the stage itself skips.
set ::clock_tree_built 1
source $::env(CHANNEL_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
