#!/usr/bin/env tclsh
# Wire capacitance of nets in an extracted netlist: every capacitor on the net, to ground or to another net

source [file join [file dirname [file normalize [info script]]] .. cells loads.tcl]

proc fail {message} {
    puts stderr "wire_loads: $message"
    exit 2
}

if {$argc < 2} {
    puts stderr "usage: wire_loads.tcl NETLIST NET ?NET ...?"
    exit 2
}
set path [lindex $argv 0]
set nets [lrange $argv 1 end]
if {![file isfile $path]} {
    fail "no netlist at $path"
}
set stream [open $path]
set text [read $stream]
close $stream

# join continuation lines
regsub -all {\n\+} $text " " text

foreach net $nets {
    set total($net) 0.0
    set seen($net) 0
}
set capacitors 0
foreach line [split $text \n] {
    set line [string trim $line]
    if {![regexp -nocase {^c} $line]} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4} {
        fail "capacitor without a value: $line"
    }
    lassign $fields name plus minus value
    regsub -nocase {^c=} $value "" value
    set value [loads::farads $value]
    if {$value eq ""} {
        fail "capacitor with an unreadable value: $line"
    }
    incr capacitors
    foreach net $nets {
        if {$plus eq $net || $minus eq $net} {
            set total($net) [expr {$total($net) + $value}]
            set seen($net) 1
        }
    }
}
if {$capacitors == 0} {
    fail "$path holds no capacitor"
}
foreach net $nets {
    if {!$seen($net)} {
        fail "no capacitor on $net in $path"
    }
}
foreach net $nets {
    puts [format "%s_wire_ff = %.3f" $net [expr {$total($net) * 1e15}]]
}
