# Slack of the controller at the slow and fast Liberty corners, run by openroad with CTRL_SDC,
# CTRL_FIGURES and CTRL_REPORT set, and with CTRL_ODB and CTRL_SPEF for the routed design of
# flow/ctrl_flow.tcl or with CTRL_NETLISTS for the netlists of make ctrl under an ideal clock
source $::env(CTRL_FIGURES)

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries [dict create \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set routed [info exists ::env(CTRL_ODB)]

# The latch enables wait for WDEN, which the latches' own outputs gate, so the graph has loops.
# Broken dynamically, every edge in them is still timed, and only a path round a loop is not.
# OpenROAD 26Q2 then crashes or hangs now and then with two threads, so it is run with one.
sta::set_dynamic_loop_breaking 1

# design and corners
if {$routed} {
    read_db $::env(CTRL_ODB)
} else {
    read_lef $platform/lef/sg13g2_tech.lef
    read_lef $platform/lef/sg13g2_stdcell.lef
}
define_corners {*}[dict keys $libraries]
dict for {corner library} $libraries {
    read_liberty -corner $corner $library
}
if {!$routed} {
    foreach netlist $::env(CTRL_NETLISTS) {
        read_verilog $netlist
    }
    link_design bailrail_controller
}
set ::clock_tree_built $routed
read_sdc $::env(CTRL_SDC)

# parasitics from the routed wires
if {$routed} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $platform/rcx_patterns.rules
    write_spef $::env(CTRL_SPEF)
    foreach corner [dict keys $libraries] {
        read_spef -corner $corner $::env(CTRL_SPEF)
    }
}

# checks
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
foreach corner [dict keys $libraries] {
    report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
    report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
}

# worst paths of every group, one section for each check and corner
set report $::env(CTRL_REPORT)
close [open $report w]
foreach corner [dict keys $libraries] {
    foreach {kind delay} {setup max hold min} {
        set stream [open $report a]
        puts $stream "section ${kind}_$corner"
        close $stream
        report_checks -corner $corner -path_delay $delay -group_path_count 5 -unconstrained \
            -digits 4 >> $report
    }
}

# figures
foreach corner [dict keys $libraries] {
    foreach {kind delay} {setup max hold min} {
        set value [ctrl_figures::slack [sta::worst_slack -$delay -corner $corner]]
        puts "figure ${kind}_slack_${corner}_ns = $value"
    }
}
