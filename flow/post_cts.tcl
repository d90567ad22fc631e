# timing is repaired here, on the built tree, with the constraints read again
set ::clock_tree_built 1
source $::env(ELERIN_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
