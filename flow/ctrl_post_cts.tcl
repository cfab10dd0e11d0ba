# Timing repair once the clock tree is built
# The flow's own repair after CTS is skipped, because it times the ports against an ideal clock.
# The SDC is read again here with the tree in place, and SDC_FILE is no longer set at this point.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
