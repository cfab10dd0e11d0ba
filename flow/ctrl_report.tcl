# Slack of the routed controller at the slow and fast Liberty corners, run by openroad from
# flow/ctrl_flow.tcl with CTRL_ODB, CTRL_SDC, CTRL_SPEF and CTRL_FIGURES set
source $::env(CTRL_FIGURES)

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries [dict create \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# design and corners
read_db $::env(CTRL_ODB)
define_corners {*}[dict keys $libraries]
dict for {corner library} $libraries {
    read_liberty -corner $corner $library
}
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $::env(CTRL_SPEF)
foreach corner [dict keys $libraries] {
    read_spef -corner $corner $::env(CTRL_SPEF)
}

# checks
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
foreach corner [dict keys $libraries] {
    report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
    report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
}

# figures
foreach corner [dict keys $libraries] {
    foreach {kind delay} {setup max hold min} {
        set value [ctrl_figures::slack [sta::worst_slack -$delay -corner $corner]]
        puts "figure ${kind}_slack_${corner}_ns = $value"
    }
}
