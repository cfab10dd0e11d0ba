#!/usr/bin/env tclsh
# Writes the critical section (array_crit) from the extracted array

source [file join [file dirname [file normalize [info script]]] loads.tcl]

namespace eval crit {
    # Kept cells: {row R}, {column C} or {cell ID}. Rows are 0 to 15 and the dummy rows dt and db,
    # columns 0 to 15 and the dummy columns dl and dr, and an ID is a cell's extracted name without
    # its x (15_3, dl_b). A numeric row or column holds memory cells only. The replica column (dl)
    # is kept whole, because RBL must fall at its own rate to close the read wordline.
    variable keep {{row 15} {column 15} {column dl}}

    variable rails {VSS VDDA}
    variable models {sg13_lv_nmos n sg13_lv_pmos p}
}

proc crit::fail {message} {
    puts stderr "crit_section: $message"
    exit 1
}

# true when the kept list holds memory cell (row, column)
proc crit::keeps_cell {row column} {
    foreach entry $crit::keep {
        lassign $entry kind which
        if {($kind eq "row" && $which eq $row) || ($kind eq "column" && $which eq $column)
                || ($kind eq "cell" && $which eq "${row}_$column")} {
            return 1
        }
    }
    return 0
}

# true when the kept list holds dummy cell ID (dl_3, db_0)
proc crit::keeps_dummy {cell} {
    set side [lindex [split $cell _] 0]
    foreach entry $crit::keep {
        lassign $entry kind which
        if {($kind in {row column} && $which eq $side) || ($kind eq "cell" && $which eq $cell)} {
            return 1
        }
    }
    return 0
}

# cell of a storage node (x15_3_q is cell 15_3), or "" for any other net
proc crit::cell_of {net} {
    if {[regexp {^x([a-z0-9]+_[a-z0-9]+)_(q|qb)$} $net -> cell]} {
        return $cell
    }
    return ""
}

# Reads the netlist into ports, devices {name d g s b model tail line}, capacitors {name plus minus
# value line}
proc crit::read_netlist {path} {
    if {![file isfile $path]} {
        fail "no netlist at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    # logical lines, each with the number of its first physical line
    set lines {}
    set number 0
    foreach physical [split $text \n] {
        incr number
        if {[string index $physical 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: continuation with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $physical 1 end]"
            continue
        }
        lappend lines [list $number $physical]
    }

    set state before
    set ports {}
    set devices {}
    set capacitors {}
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        set where "$path:$number"
        switch -- $state {
            before {
                if {$first eq ".subckt" && [lindex $fields 1] eq "array"} {
                    set ports [lrange $fields 2 end]
                    set state inside
                } elseif {$first eq ".subckt"} {
                    fail "no subcircuit array in $path, but [lindex $fields 1] at line $number"
                } else {
                    fail "$where: unexpected line outside the array subcircuit: $line"
                }
            }
            inside {
                if {$first eq ".ends"} {
                    set state after
                } elseif {[string match x* $first]} {
                    lappend devices [parse_device $where $fields $line]
                } elseif {[string match c* $first]} {
                    lappend capacitors [parse_capacitor $where $fields $line]
                } else {
                    fail "$where: cannot classify line: $line"
                }
            }
            after {
                if {$first ne ".end"} {
                    fail "$where: unexpected line after the array subcircuit: $line"
                }
            }
        }
    }
    if {$state eq "before"} {
        fail "no subcircuit array in $path"
    }
    if {$state eq "inside"} {
        fail "subcircuit array in $path has no .ends"
    }
    if {![llength $devices]} {
        fail "subcircuit array in $path holds no device"
    }
    foreach rail $crit::rails {
        if {$rail ni $ports} {
            fail "subcircuit array in $path has no port $rail"
        }
    }
    return [list $ports $devices $capacitors]
}

proc crit::parse_device {where fields line} {
    if {[llength $fields] < 6} {
        fail "$where: device with fewer than four terminals and a model: $line"
    }
    lassign $fields name drain gate source bulk model
    if {![dict exists $crit::models $model]} {
        fail "$where: unknown device $model: $line"
    }
    foreach parameter [lrange $fields 6 end] {
        if {![regexp {^[A-Za-z_]\w*=\S+$} $parameter]} {
            fail "$where: unreadable parameter '$parameter': $line"
        }
    }
    return [list $name $drain $gate $source $bulk $model [lrange $fields 6 end] $line]
}

proc crit::parse_capacitor {where fields line} {
    if {[llength $fields] != 4} {
        fail "$where: capacitor is not NAME NET NET VALUE: $line"
    }
    lassign $fields name plus minus value
    if {[loads::farads $value] eq ""} {
        fail "$where: capacitor with an unreadable value: $line"
    }
    return [list $name $plus $minus $value $line]
}

# Role of a device in its cell: access, pulldown or pullup, as {cell role node}, where node is the
# storage node an access device reaches. A replica cell's QB is VDDA, so its far access device
# touches no storage node and comes back as {"" shorted ""}, as does any device whose channel is
# shorted onto one net outside the cells.
proc crit::classify {device replicas} {
    lassign $device name drain gate source bulk model
    set cells {}
    foreach net [list $drain $gate $source] {
        set cell [cell_of $net]
        if {$cell ne "" && $cell ni $cells} {
            lappend cells $cell
        }
    }
    set type [dict get $crit::models $model]
    if {![llength $cells] && $drain eq $source && $type eq "n"} {
        return [list "" shorted ""]
    }
    if {[llength $cells] != 1} {
        fail "cannot classify $name: it touches the storage nodes of [expr {[llength $cells] ? [join $cells {, }] : {no cell}}]"
    }
    set cell [lindex $cells 0]
    set q x${cell}_q
    set qb [expr {$cell in $replicas ? "VDDA" : "x${cell}_qb"}]
    set channel [lsort [list $drain $source]]
    if {$gate in [list $q $qb]} {
        set other [expr {$gate eq $q ? $qb : $q}]
        if {$type eq "n" && $channel eq [lsort [list $other VSS]]} {
            return [list $cell pulldown ""]
        }
        if {$type eq "p" && $channel eq [lsort [list $other VDDA]]} {
            return [list $cell pullup ""]
        }
    } elseif {$type eq "n"} {
        set inner [expr {$drain in [list $q $qb] ? $drain : $source}]
        set outer [expr {$drain in [list $q $qb] ? $source : $drain}]
        if {$inner in [list $q $qb] && [cell_of $outer] eq ""} {
            return [list $cell access $inner]
        }
    }
    fail "cannot classify $name ($model, d=$drain g=$gate s=$source) as an access device, pull-down or pull-up of cell $cell"
}

# cells named by the kept list, checked against the netlist
proc crit::kept_cells {keep ports present} {
    set columns {}
    set rows {}
    foreach port $ports {
        if {[regexp {^BL([0-9]+)$} $port -> index]} { lappend columns $index }
        if {[regexp {^WL([0-9]+)$} $port -> index]} { lappend rows $index }
    }
    set kept {}
    foreach entry $keep {
        if {[llength $entry] != 2} {
            fail "kept entry '$entry' is not {row R}, {column C} or {cell ID}"
        }
        lassign $entry kind which
        set wanted {}
        switch -- $kind {
            row {
                if {$which in {dt db} || [string is integer -strict $which]} {
                    set wanted [lmap column $columns {string cat $which _ $column}]
                } else {
                    fail "kept row '$which' is neither a number nor dt or db"
                }
            }
            column {
                if {$which in {dl dr}} {
                    set wanted [lsearch -all -inline -glob $present ${which}_*]
                } elseif {[string is integer -strict $which]} {
                    set wanted [lmap row $rows {string cat $row _ $which}]
                } else {
                    fail "kept column '$which' is neither a number nor dl or dr"
                }
            }
            cell {
                set wanted [list $which]
            }
            default {
                fail "kept entry '$entry' is not {row R}, {column C} or {cell ID}"
            }
        }
        if {![llength $wanted]} {
            fail "kept $kind $which has no cell in the netlist"
        }
        foreach cell $wanted {
            if {$cell ni $present} {
                fail "kept cell $cell ($kind $which) is not in the netlist"
            }
            if {$cell ni $kept} {
                lappend kept $cell
            }
        }
    }
    return $kept
}

# cells whose Q is in the netlist and whose QB is not, because it is tied to VDDA
proc crit::replica_cells {devices} {
    set nodes [dict create]
    foreach device $devices {
        foreach net [lrange $device 1 3] {
            if {[regexp {^x([a-z0-9]+_[a-z0-9]+)_(q|qb)$} $net -> cell node]} {
                dict set nodes $cell $node 1
            }
        }
    }
    set replicas {}
    dict for {cell found} $nodes {
        if {![dict exists $found qb]} {
            lappend replicas $cell
        }
    }
    return $replicas
}

proc crit::write_section {extracted output keep nets} {
    lassign [read_netlist $extracted] ports devices capacitors

    # every device by cell and role
    set replicas [replica_cells $devices]
    set roles [dict create]
    set classified {}
    set shorted {}
    foreach device $devices {
        lassign [classify $device $replicas] cell role node
        if {$role eq "shorted"} {
            lappend shorted [lindex $device end]
            continue
        }
        dict lappend roles $cell $role
        lappend classified [list $device $cell $role $node]
    }
    dict for {cell list} $roles {
        set replica [expr {$cell in $replicas}]
        foreach role {access pulldown pullup} {
            set count [llength [lsearch -all $list $role]]
            set expected [expr {$replica && $role eq "access" ? 1 : 2}]
            if {$count != $expected} {
                fail "[expr {$replica ? "replica cell" : "cell"}] $cell has $count $role devices, $expected expected"
            }
        }
    }
    if {[llength $shorted] != [llength $replicas]} {
        fail "[llength $shorted] devices with a shorted channel for [llength $replicas] replica cells"
    }
    set kept [kept_cells $keep $ports [dict keys $roles]]

    # kept cells as extracted, lumped cells as their access devices onto VSS
    set kept_lines {}
    set lumped_lines {}
    set removed 0
    foreach entry $classified {
        lassign $entry device cell role node
        if {$cell in $kept} {
            lappend kept_lines [lindex $device end]
        } elseif {$role eq "access"} {
            lassign $device name drain gate source bulk model tail
            if {$drain eq $node} { set drain VSS } else { set source VSS }
            lappend lumped_lines [join [concat $name $drain $gate $source $bulk $model $tail]]
        } else {
            incr removed
        }
    }

    # capacitors renamed as the ties rename their nets
    set capacitor_lines {}
    set dropped 0
    foreach net $nets {
        set total($net) 0.0
    }
    foreach capacitor $capacitors {
        lassign $capacitor name plus minus value
        set ends {}
        foreach net [list $plus $minus] {
            set cell [cell_of $net]
            if {$cell eq "" && $net ni $ports} {
                fail "capacitor $name sits on $net, which is neither a port nor a storage node"
            }
            if {$cell ne "" && ![dict exists $roles $cell]} {
                fail "capacitor $name sits on $net, a storage node of no cell in the netlist"
            }
            lappend ends [expr {$cell eq "" || $cell in $kept ? $net : "VSS"}]
        }
        lassign $ends plus minus
        if {$plus eq $minus} {
            incr dropped
            continue
        }
        lappend capacitor_lines "$name $plus $minus $value"
        foreach net $nets {
            if {$net in $ends} {
                set total($net) [expr {$total($net) + [loads::farads $value]}]
            }
        }
    }
    foreach net $nets {
        if {$net ni $ports && [cell_of $net] eq ""} {
            fail "no net $net in the section"
        }
    }

    set lumped_cells [expr {[dict size $roles] - [llength $kept]}]
    set lines [list "* array_crit: written by cells/crit_section.tcl from $extracted, do not edit" \
        "* kept as extracted: [join $keep {, }]" \
        ".subckt array_crit [join $ports]" "" \
        "* kept cells, [llength $kept]" {*}$kept_lines "" \
        "* lumped cells, $lumped_cells, as their access devices with both storage nodes on VSS" \
        {*}$lumped_lines "" \
        "* far access devices of the replica cells, channel on VDDA" {*}$shorted "" \
        "* extracted capacitors, storage nodes of lumped cells on VSS" {*}$capacitor_lines "" \
        ".ends array_crit"]

    file mkdir [file dirname $output]
    set temporary $output.tmp
    set stream [open $temporary w]
    puts $stream [join $lines \n]
    close $stream
    file rename -force $temporary $output

    puts "kept_cells = [llength $kept]"
    puts "replica_cells = [llength $replicas]"
    puts "kept_devices = [llength $kept_lines]"
    puts "lumped_cells = $lumped_cells"
    puts "lumped_access_devices = [llength $lumped_lines]"
    puts "shorted_devices = [llength $shorted]"
    puts "removed_devices = $removed"
    puts "capacitors = [llength $capacitor_lines]"
    puts "dropped_capacitors = $dropped"
    foreach net $nets {
        puts [format "%s_cap_ff = %.3f" $net [expr {$total($net) * 1e15}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    set keep $crit::keep
    if {[lindex $arguments 0] eq "-keep"} {
        set keep [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: crit_section.tcl ?-keep LIST? EXTRACTED OUTPUT ?NET ...?"
        exit 2
    }
    crit::write_section [lindex $arguments 0] [lindex $arguments 1] $keep [lrange $arguments 2 end]
}
