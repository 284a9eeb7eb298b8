# Port delays follow the tree's mean arrival, so the constraints are read
# again once the tree is built and timing is repaired against them.
set ::clock_tree_built 1
source $::env(THUVEL_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
