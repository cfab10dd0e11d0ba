# Timing repair once the clock tree is built
# The SDC is read again with the tree built, so the clock is propagated while timing is repaired.
# SDC_FILE is no longer set at this point, so the path comes as CTRL_SDC.
set ::clock_tree_built 1

# The loops are broken dynamically, as in flow/ctrl_report.tcl, so that repair sees every edge.
# With two threads OpenROAD 26Q2 then crashes or hangs now and then in its path reports, so
# timing runs on one.
set_thread_count 1
sta::set_dynamic_loop_breaking 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
