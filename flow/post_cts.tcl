# The SDC is read again with the tree in place, so that clocks are
# propagated before timing repair.
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)

repair_timing_helper
detailed_placement
