# Port delays move to the built tree's mean arrival, so timing is repaired here against them.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
