#!/usr/bin/env tclsh
# The controller through the stock OpenROAD flow on ihp-sg13g2, then its route violations and its
# slack at the slow and fast corners

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow ctrl_figures.tcl]

ctrl_figures::require_env ctrl_flow {FLOW_HOME PDK_ROOT}
set work [file join $root build ctrl_flow]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set sdc [file join $root flow bailrail_controller.sdc]

# netlists of make ctrl
# The flow places the very netlists that the transistor benches simulate, so it starts after
# synthesis, and the latch enables keep the WDEN term that flow/ctrl_synth.tcl holds on to.
file delete -force $work
file mkdir $work
ctrl_figures::run ctrl_flow $work/ctrl.log make -C $root ctrl
set netlists [list $root/rtl/bailrail_controller.sv $root/build/ctrl/bailrail_wake.v \
    $root/build/ctrl/bailrail_ctrl.v]

# flow settings
set config [open $work/config.mk w]
puts $config "export DESIGN_NAME = bailrail_controller
export DESIGN_NICKNAME = bailrail_controller
export PLATFORM = ihp-sg13g2
export SYNTH_NETLIST_FILES = $netlists
export SDC_FILE = $sdc
export CTRL_SDC = $sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $root/flow/ctrl_post_cts.tcl

export MAKE_TRACKS = $root/flow/ctrl_tracks.tcl
export FASTROUTE_TCL = $root/flow/ctrl_fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export SKIP_REPORT_METRICS = 1"
close $config

# place and route
set ::env(NUM_CORES) 2
ctrl_figures::run ctrl_flow $work/flow.log make -C $::env(FLOW_HOME) DESIGN_CONFIG=$work/config.mk WORK_HOME=$work route
set results $work/results/ihp-sg13g2/bailrail_controller/base
set logs $work/logs/ihp-sg13g2/bailrail_controller/base
set reports $work/reports/ihp-sg13g2/bailrail_controller/base

# slack on the routed wires
set ::env(CTRL_ODB) $results/5_route.odb
set ::env(CTRL_SDC) $sdc
set ::env(CTRL_SPEF) $work/5_route.spef
set ::env(CTRL_REPORT) $work/slack.rpt
set ::env(CTRL_FIGURES) [file join $root flow ctrl_figures.tcl]
ctrl_figures::run ctrl_flow $work/report.log openroad -threads 1 -no_init -exit [file join $root flow ctrl_report.tcl]

# figures
set violations [ctrl_figures::route_violations $reports/5_route_drc.rpt]
set logged [ctrl_figures::router_log_violations $logs/5_2_route.log]
if {$violations != $logged} {
    puts stderr "ctrl_flow: the DRC report lists $violations violations and the router's log $logged"
    exit 1
}
puts "route_violations = $violations"
set names {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns}
set figures [ctrl_figures::report_figures $work/report.log $names]
foreach name $names {
    puts "$name = [dict get $figures $name]"
}
