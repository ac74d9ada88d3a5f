# Timing repair once the tree is built

set ::clock_tree_built 1
source $::env(ROWLOCK_SDC)
repair_timing_helper
detailed_placement
