#!/usr/bin/env tclsh
# Runs one of the controller's logic benches in Icarus and passes on its figure

set root [file normalize [file join [file dirname [info script]] ..]]
set kit_verilog {}
if {[info exists ::env(PDK_ROOT)]} {
    set kit_verilog $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
}

set rtl [list $root/rtl/bailrail_controller.sv $root/rtl/bailrail_wake.sv $root/rtl/bailrail_ctrl.sv]
set netlists [list $root/rtl/bailrail_controller.sv $root/build/ctrl/bailrail_wake.v \
    $root/build/ctrl/bailrail_ctrl.v $kit_verilog/sg13g2_stdcell.v $kit_verilog/sg13g2_udp.v]

# Each run is a name, its top, its sources and its plusargs. The reset test runs on the RTL and
# on the netlists of make ctrl, with SLEEP high and low through reset.
set benches [dict create \
    ctrl_bench [dict create figure failures runs [list \
        [list rtl ctrl_bench [concat $root/benches/ctrl_bench.sv $root/benches/ctrl_periphery.sv $rtl \
            $root/model/bailrail_model.sv] {}]]] \
    ctrl_reset [dict create figure unknown_outputs runs [list \
        [list rtl_sleep ctrl_reset [concat $root/benches/ctrl_reset.sv $rtl] +sleep=1] \
        [list rtl_wake ctrl_reset [concat $root/benches/ctrl_reset.sv $rtl] +sleep=0] \
        [list netlist_sleep ctrl_reset [concat $root/benches/ctrl_reset.sv $netlists] +sleep=1] \
        [list netlist_wake ctrl_reset [concat $root/benches/ctrl_reset.sv $netlists] +sleep=0]]]]

# The figure line of one run's output: exactly one, a whole number
proc figure_of {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $values] != 2} {
        error "expected one '$name = N' line, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name is not a count: $value"
    }
    return $value
}

proc main {argv} {
    global benches root
    if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
        error "usage: ctrl_logic.tcl [join [dict keys $benches] |]"
    }
    set bench [lindex $argv 0]
    set name [dict get $benches $bench figure]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build $bench]
    }
    file mkdir $work

    set total 0
    foreach run [dict get $benches $bench runs] {
        lassign $run label top sources plusargs
        foreach source $sources {
            if {![file readable $source]} {
                error "$bench: cannot read $source"
            }
        }
        set image [file join $work $label.vvp]
        file delete $image
        if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} message]} {
            error "$bench: iverilog failed on $label: $message"
        }
        if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
            error "$bench: vvp failed on $label: $output"
        }
        set value [figure_of $output $name]
        puts "$label: $name $value"
        foreach line [split $output \n] {
            if {[regexp {FAIL|periphery:|unknown after|wake:} $line]} {
                puts "$label: $line"
            }
        }
        incr total $value
    }
    puts "$name = $total"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
