#!/usr/bin/env tclsh
# The controller netlists that the macro benches simulate, timed with an ideal clock at the slow
# and fast corners under the flow's own SDC

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow ctrl_figures.tcl]

ctrl_figures::require_env ctrl_sta {FLOW_HOME PDK_ROOT}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build ctrl_sta]
}
file mkdir $work
set report [file join $work slack.rpt]
file delete $report

# netlists of make ctrl, wired as in the macro
ctrl_figures::run ctrl_sta $work/ctrl.log make -C $root ctrl
set ::env(CTRL_NETLISTS) [list $root/rtl/bailrail_controller.sv $root/build/ctrl/bailrail_wake.v \
    $root/build/ctrl/bailrail_ctrl.v]
set ::env(CTRL_SDC) [file join $root flow bailrail_controller.sdc]
set ::env(CTRL_FIGURES) [file join $root flow ctrl_figures.tcl]
set ::env(CTRL_REPORT) $report
ctrl_figures::run ctrl_sta $work/report.log openroad -threads 1 -no_init -exit \
    [file join $root flow ctrl_report.tcl]

# figures
# The worst path read from the report must be the worst slack that the timer gives.
set sections {setup_slow hold_slow setup_fast hold_fast}
set names {}
foreach section $sections {
    lassign [split $section _] kind corner
    lappend names ${kind}_slack_${corner}_ns
}
if {[catch {
    set paths [ctrl_figures::path_slacks $report $sections]
    set timer [ctrl_figures::report_figures $work/report.log $names]
} message]} {
    puts stderr "ctrl_sta: $message"
    exit 1
}
foreach section $sections name $names {
    set value [dict get $paths $section]
    if {abs($value - [dict get $timer $name]) > 1.5e-4} {
        puts stderr "ctrl_sta: the worst $section path has slack $value, the timer [dict get $timer $name]"
        exit 1
    }
}
foreach section $sections name $names {
    puts "sim_$name = [dict get $paths $section]"
}
