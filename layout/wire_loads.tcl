#!/usr/bin/env tclsh
# Wire capacitance of nets in an extracted netlist: every capacitor on the net, to ground or to another net

proc fail {message} {
    puts stderr "wire_loads: $message"
    exit 2
}

# SPICE number with an optional scale suffix, in farads
proc farads {text} {
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> number suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return $number
    }
    foreach {unit scale} {meg 1e6 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12} {
        if {[string match $unit* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    return ""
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
    set value [farads $value]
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
