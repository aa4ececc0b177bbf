# port delays now count from the built tree
set ::clock_tree_built 1
source $::env(TUNE_CTRL_SDC)

repair_timing_helper
detailed_placement
