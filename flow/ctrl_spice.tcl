#!/usr/bin/env tclsh
# Writes a synthesised yosys netlist (write_json) as one SPICE subcircuit of kit cells

package require Tcl 8.6
package require json

set usage "usage: ctrl_spice.tcl ?-top MODULE? ?-ports {NAME ...}? NETLIST.json KIT.spice OUT.spice"

proc fail {message} {
    puts stderr "ctrl_spice: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# kit subcircuits
proc read_kit {path} {
    set pins [dict create]
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(.*)$} $line -> rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set names {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend names $word
            }
            if {![dict exists $pins [lindex $words 0]]} {
                dict set pins [lindex $words 0] $names
            }
        }
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt line in $path"
    }
    return $pins
}

proc spice_name {text} {
    regsub -all {[^A-Za-z0-9_]} $text _ text
    return $text
}

# node names
# Port bits keep their pin names. Internal nets take a cleaned public name where yosys kept one.
proc claim {name} {
    set base $name
    set count 1
    while {[dict exists $::used [string toupper $name]]} {
        set name ${base}_$count
        incr count
    }
    dict set ::used [string toupper $name] 1
    return $name
}

proc bit_name {bits index name offset upto} {
    if {[llength $bits] == 1} {
        return $name
    }
    if {$upto} {
        return $name[expr {$offset + [llength $bits] - 1 - $index}]
    }
    return $name[expr {$offset + $index}]
}

proc is_constant {bit} {
    return [expr {$bit in {0 1 x z}}]
}

# arguments
set top ""
set port_order {}
set order_given 0
set positional {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        -top {
            incr i
            set top [lindex $argv $i]
        }
        -ports {
            incr i
            set port_order [lindex $argv $i]
            set order_given 1
        }
        default {
            if {[string index $word 0] eq "-"} {
                fail "unknown option $word\n$usage"
            }
            lappend positional $word
        }
    }
}
if {[llength $positional] != 3} {
    fail $usage
}
lassign $positional json_path kit_path out_path

foreach input [list $json_path $kit_path] {
    if {[file normalize $input] eq [file normalize $out_path]} {
        fail "output $out_path would overwrite an input"
    }
}

set kit [read_kit $kit_path]

# netlist
set text [read_text $json_path]
if {[catch {json::json2dict $text} netlist]} {
    fail "garbled JSON in $json_path ([lindex [split $netlist \n] 0])"
}
if {[catch {dict get $netlist modules} modules] || [catch {dict size $modules}]} {
    fail "$json_path holds no modules"
}
if {$top eq ""} {
    dict for {name body} $modules {
        if {[dict exists $body attributes top]
            && [string trimleft [dict get $body attributes top] 0] ne ""} {
            set top $name
        }
    }
    if {$top eq "" && [dict size $modules] == 1} {
        set top [lindex [dict keys $modules] 0]
    }
    if {$top eq ""} {
        fail "$json_path has no top module, give one with -top"
    }
}
if {![dict exists $modules $top]} {
    fail "module $top is not in $json_path"
}
set module [dict get $modules $top]
foreach key {ports cells netnames} {
    if {![dict exists $module $key]} {
        dict set module $key {}
    }
}
set ports [dict get $module ports]
set cells [dict get $module cells]

if {!$order_given} {
    set port_order [dict keys $ports]
}
foreach name $port_order {
    if {![dict exists $ports $name]} {
        fail "port $name is not a port of $top"
    }
}
dict for {name body} $ports {
    if {[llength [lsearch -all -exact $port_order $name]] != 1} {
        fail "port $name of $top must appear exactly once in the port order"
    }
}

set ::used [dict create VDD 1 VSS 1 0 1]
set nodes [dict create]
set port_nodes {}
set port_drive [dict create]
set port_bits [dict create]
set extra_cells {}
set ties [dict create]

# ports
foreach name $port_order {
    set body [dict get $ports $name]
    if {[catch {dict get $body direction} direction] || [catch {dict get $body bits} bits]} {
        fail "port $name has no direction or bits"
    }
    if {$direction ni {input output inout}} {
        fail "port $name has direction $direction"
    }
    set offset [expr {[dict exists $body offset] ? [dict get $body offset] : 0}]
    set upto [expr {[dict exists $body upto] ? [dict get $body upto] : 0}]
    set index 0
    foreach bit $bits {
        set pin [bit_name $bits $index $name $offset $upto]
        incr index
        if {[dict exists $::used [string toupper $pin]]} {
            fail "port bit $pin clashes with another port or a supply"
        }
        dict set ::used [string toupper $pin] 1
        lappend port_nodes $pin
        dict set port_bits $pin [list $bit $direction]
    }
}

# inputs own their nets, then each output either owns its net or is buffered from the owner
foreach pass {input output} {
    foreach pin $port_nodes {
        lassign [dict get $port_bits $pin] bit direction
        if {($pass eq "input") != ($direction ne "output")} {
            continue
        }
        if {[is_constant $bit]} {
            if {$direction ne "output" || $bit ni {0 1}} {
                fail "port $pin is tied to the constant $bit"
            }
            set cell [expr {$bit ? "sg13g2_tiehi" : "sg13g2_tielo"}]
            set pin_name [expr {$bit ? "L_HI" : "L_LO"}]
            lappend extra_cells [list $cell [dict create $pin_name $pin]]
            dict set port_drive $pin 1
        } elseif {[dict exists $nodes $bit]} {
            if {$direction ne "output"} {
                fail "input port $pin shares its net with another input"
            }
            lappend extra_cells [list sg13g2_buf_1 [dict create A [dict get $nodes $bit] X $pin]]
            dict set port_drive $pin 1
        } else {
            dict set nodes $bit $pin
            if {$direction ne "output"} {
                dict set port_drive $pin 1
            }
        }
    }
}

# internal nets
dict for {name body} [dict get $module netnames] {
    if {![dict exists $body bits]} {
        continue
    }
    set bits [dict get $body bits]
    set hidden [expr {[dict exists $body hide_name] && [dict get $body hide_name]}]
    if {$hidden} {
        continue
    }
    set offset [expr {[dict exists $body offset] ? [dict get $body offset] : 0}]
    set upto [expr {[dict exists $body upto] ? [dict get $body upto] : 0}]
    set index 0
    foreach bit $bits {
        set candidate [spice_name [bit_name $bits $index $name $offset $upto]]
        incr index
        if {![is_constant $bit] && ![dict exists $nodes $bit]} {
            dict set nodes $bit [claim $candidate]
        }
    }
}

proc node_of {bit} {
    global nodes
    if {$bit eq "0" || $bit eq "1"} {
        if {![dict exists $::ties $bit]} {
            set name [claim [expr {$bit ? "tie_hi" : "tie_lo"}]]
            set cell [expr {$bit ? "sg13g2_tiehi" : "sg13g2_tielo"}]
            set pin [expr {$bit ? "L_HI" : "L_LO"}]
            lappend ::extra_cells [list $cell [dict create $pin $name]]
            dict set ::ties $bit $name
        }
        return [dict get $::ties $bit]
    }
    if {![dict exists $nodes $bit]} {
        dict set nodes $bit [claim net$bit]
    }
    return [dict get $nodes $bit]
}

# instances
set instances {}
set drivers [dict create]
set loads [dict create]
set count 0
dict for {name body} $cells {
    if {[catch {dict get $body type} type]} {
        fail "cell $name has no type"
    }
    if {![dict exists $kit $type]} {
        fail "cell $name is a $type, which has no .subckt in $kit_path"
    }
    set kit_pins [dict get $kit $type]
    set connections [expr {[dict exists $body connections] ? [dict get $body connections] : {}}]
    set directions [expr {[dict exists $body port_directions] ? [dict get $body port_directions] : {}}]
    dict for {pin bits} $connections {
        if {$pin ni $kit_pins} {
            fail "cell $name ($type) has pin $pin, which is not on the kit's line: $kit_pins"
        }
        if {$pin in {VDD VSS}} {
            fail "cell $name ($type) connects its supply pin $pin in the netlist"
        }
        if {[llength $bits] != 1} {
            fail "cell $name ($type) pin $pin has [llength $bits] bits"
        }
    }

    set hidden [expr {[dict exists $body hide_name] && [dict get $body hide_name]}]
    if {$hidden} {
        set instance [claim X[incr count]]
    } else {
        set instance [claim X[spice_name $name]]
    }
    set line [list $instance]
    foreach pin $kit_pins {
        if {$pin in {VDD VSS}} {
            lappend line $pin
            continue
        }
        set direction [expr {[dict exists $directions $pin] ? [dict get $directions $pin] : ""}]
        if {![dict exists $connections $pin]} {
            if {$direction ne "output"} {
                fail "cell $name ($type) leaves its pin $pin unconnected"
            }
            lappend line [claim ${instance}_$pin]
            continue
        }
        set bit [lindex [dict get $connections $pin] 0]
        if {$bit in {x z}} {
            fail "cell $name ($type) pin $pin is undefined ($bit)"
        }
        set node [node_of $bit]
        lappend line $node
        if {$direction eq "output"} {
            if {[dict exists $drivers $node]} {
                fail "net $node is driven by both [dict get $drivers $node] and $name"
            }
            dict set drivers $node $name
        } elseif {$direction eq ""} {
            fail "cell $name ($type) gives no direction for pin $pin"
        } else {
            dict set loads $node 1
        }
    }
    lappend line $type
    lappend instances $line
}

foreach extra $extra_cells {
    lassign $extra type connections
    if {![dict exists $kit $type]} {
        fail "the kit has no $type, which is needed for a constant or a port buffer"
    }
    set kit_pins [dict get $kit $type]
    set line [list [claim X[incr count]]]
    foreach pin $kit_pins {
        if {$pin in {VDD VSS}} {
            lappend line $pin
        } elseif {[dict exists $connections $pin]} {
            lappend line [dict get $connections $pin]
            if {$pin eq "A"} {
                dict set loads [dict get $connections $pin] 1
            }
        } else {
            fail "$type has pin $pin, which is not A, X, L_HI or L_LO"
        }
    }
    lappend line $type
    lappend instances $line
}

# every port bit must reach a cell, and every output must have a driver
foreach pin $port_nodes {
    lassign [dict get $port_bits $pin] bit direction
    if {[dict exists $port_drive $pin] && $direction eq "output"} {
        continue
    }
    if {$direction eq "output"} {
        if {![dict exists $drivers $pin]} {
            fail "port $pin is unconnected (no cell drives it)"
        }
    } elseif {![dict exists $loads $pin] && ![dict exists $drivers $pin]} {
        fail "port $pin is unconnected (no cell uses it)"
    }
}

# output
proc wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line "+"
        }
        set line [expr {$line eq "" ? $word : "$line $word"}]
    }
    lappend lines $line
    return [join $lines \n]
}

set body "* Generated by flow/ctrl_spice.tcl from [file tail $json_path], do not edit\n"
append body [wrap [list .subckt $top {*}$port_nodes VDD VSS]] \n
foreach line $instances {
    append body [wrap $line] \n
}
append body ".ends $top\n"

file mkdir [file dirname $out_path]
set temporary $out_path.tmp[pid]
set handle [open $temporary w]
puts -nonewline $handle $body
close $handle
file rename -force $temporary $out_path
