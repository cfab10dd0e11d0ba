#!/usr/bin/env tclsh
# Writes a table of wall time for each bench and corner of a sign-off run, from its run folders
#
#   tclsh doc/walltime.tcl ?RUN_FOLDER? ?RUN_NAME?      (default build/signoff/bailrail)
#
# A run's time is from its deck (run.sp, written as the run starts) to the last write of its log.

if {$argc > 2} {
    puts stderr "usage: walltime.tcl ?RUN_FOLDER? ?RUN_NAME?"
    exit 2
}
set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/bailrail"}]
set label [expr {$argc > 1 ? [lindex $argv 1] : $folder}]
set runs [glob -nocomplain -directory [file join $folder spec] */*/run.sp]
if {![llength $runs]} {
    puts stderr "walltime.tcl: no runs under [file join $folder spec]"
    exit 1
}

foreach deck $runs {
    set log [file rootname $deck].log
    if {![file exists $log]} {
        puts stderr "walltime.tcl: $deck has no log"
        exit 1
    }
    set point [file tail [file dirname $deck]]
    set bench [file tail [file dirname [file dirname $deck]]]
    set seconds [expr {[file mtime $log] - [file mtime $deck]}]
    # mismatch samples are summed under their corner
    regsub {_sample_\d+$} $point {} corner
    dict lappend times $bench $corner $seconds
}

puts "| Bench | Point | Runs | Wall time each (s) | Total (s) |"
puts "|---|---|---|---|---|"
set total 0
foreach bench [lsort [dict keys $times]] {
    set points [dict get $times $bench]
    foreach {corner seconds} $points {
        dict lappend merged $corner {*}$seconds
    }
    foreach corner [lsort [dict keys $merged]] {
        set list [dict get $merged $corner]
        set sum [tcl::mathop::+ {*}$list]
        set each [expr {[llength $list] > 1 ? "[tcl::mathfunc::min {*}$list] to [tcl::mathfunc::max {*}$list]" : $sum}]
        puts "| $bench | $corner | [llength $list] | $each | $sum |"
        incr total $sum
    }
    unset merged
}
puts ""
puts "Simulation time summed over all runs: $total s ([format %.1f [expr {$total / 60.0}]] min of one core), from $label."
