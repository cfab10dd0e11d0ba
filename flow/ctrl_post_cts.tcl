# Timing repair once the clock tree is built
# The SDC is read again with the tree built, so the clock is propagated while timing is repaired.
# SDC_FILE is no longer set at this point, so the path comes as CTRL_SDC.
set ::clock_tree_built 1
sta::set_dynamic_loop_breaking 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
