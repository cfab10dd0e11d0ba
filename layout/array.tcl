# bitcell and 16 x 16 array with its dummy ring, drawn in Magic
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/array.tcl
# Writes build/layout/{bitcell,array}.{mag,gds}.

set root [pwd]
source [file join $root layout bitcell.tcl]
source [file join $root cells loads.tcl]

set output [file join $root build layout]
file mkdir $output
cd $output
foreach old [glob -nocomplain *.mag *.gds] {
    file delete $old
}

drc off
snap internal
units microns

# a port label on a patch of metal in the current cell
proc label_port {name layer x y index} {
    set x [bitcell::snap $x]
    set y [bitcell::snap $y]
    bitcell::patch $layer $x $y 0.2 0.2
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Places the core cell at grid position (column, row). Odd columns are mirrored left to right and
# odd rows top to bottom, so neighbours share their edges.
proc place_cell {column row} {
    global width height
    set orientation [lindex {0 h v 180} [expr {($column % 2) + 2 * ($row % 2)}]]
    set x [bitcell::snap [expr {($column + $column % 2) * $width}]]
    set y [bitcell::snap [expr {($row + $row % 2) * $height}]]
    getcell bitcell_core $orientation child 0 0 parent ${x}um ${y}um
}

# a rectangle given in the local frame of the cell at grid position (column, row)
proc cell_rect {layer column row x1 y1 x2 y2} {
    global width height
    if {$column % 2} {
        lassign [list [expr {($column + 1) * $width - $x1}] [expr {($column + 1) * $width - $x2}]] x1 x2
    } else {
        lassign [list [expr {$column * $width + $x1}] [expr {$column * $width + $x2}]] x1 x2
    }
    if {$row % 2} {
        lassign [list [expr {($row + 1) * $height - $y1}] [expr {($row + 1) * $height - $y2}]] y1 y2
    } else {
        lassign [list [expr {$row * $height + $y1}] [expr {$row * $height + $y2}]] y1 y2
    }
    bitcell::rect $layer $x1 $y1 $x2 $y2
}

# x of a column's two bitlines, and y of a row's wordline
proc bitlines {column} {
    global width plan
    set left [expr {$column * $width + [dict get $plan x_bl]}]
    set right [expr {($column + 1) * $width - [dict get $plan x_bl]}]
    return [expr {$column % 2 ? [list $right $left] : [list $left $right]}]
}

proc wordline {row} {
    global height plan
    set y_wl [dict get $plan y_wl]
    return [expr {$row % 2 ? ($row + 1) * $height - $y_wl : $row * $height + $y_wl}]
}

if {[catch {
    # core cell, no labels
    set plan [bitcell::draw bitcell_core]
    set width [dict get $plan width]
    set height [dict get $plan height]
    puts "bitcell: [format %.3f $width] x [format %.3f $height] um, [format %.3f [expr {$width * $height}]] um2"

    # labelled bitcell on its own
    load bitcell -silent
    tech unlock *
    box values 0 0 0 0
    getcell bitcell_core child 0 0 parent 0 0
    set x_bl [dict get $plan x_bl]
    label_port BL m2 $x_bl [expr {$height / 2.0}] 1
    label_port BLB m2 [expr {$width - $x_bl}] [expr {$height / 2.0}] 2
    label_port WL m3 [expr {$width / 2.0}] [dict get $plan y_wl] 3
    label_port VDDA m1 [expr {$width / 4.0}] [expr {$height - 0.1}] 4
    label_port VSS m1 [expr {$width / 4.0}] 0.1 5

    # array: grid columns and rows 0 and 17 are the dummy ring, column c and row r of the
    # memory sit at grid column c + 1 and grid row r + 1, and the replica cells at grid column 0,
    # rows 1 and up
    load array -silent
    tech unlock *
    set span 18
    for {set row 0} {$row < $span} {incr row} {
        for {set column 0} {$column < $span} {incr column} {
            place_cell $column $row
        }
    }
    set right_edge [expr {$span * $width}]
    set top_edge [expr {$span * $height}]
    set x_wl [dict get $plan x_wl]
    set rail $bitcell::rail
    set via $bitcell::via
    set replica_rows $loads::replica_cells

    # supply straps beside the array on Metal2, VSS inside and VDDA outside
    foreach {net inner outer} {VSS 0.5 0.9 VDDA 1.3 1.7} {
        bitcell::rect m2 [expr {-$outer}] 0 [expr {-$inner}] $top_edge
        bitcell::rect m2 [expr {$right_edge + $inner}] 0 [expr {$right_edge + $outer}] $top_edge
        set strap($net) [expr {($inner + $outer) / 2.0}]
    }

    # rails out to the straps, VSS on even grid edges and VDDA on odd ones
    for {set edge 0} {$edge <= $span} {incr edge} {
        set y [expr {$edge * $height}]
        set low [expr {$edge == 0 ? $y : $y - $rail}]
        set high [expr {$edge == $span ? $y : $y + $rail}]
        bitcell::rect m1 -1.75 $low 0 $high
        bitcell::rect m1 $right_edge $low [expr {$right_edge + 1.75}] $high
        set net [expr {$edge % 2 ? "VDDA" : "VSS"}]
        set y_via [expr {($low + $high) / 2.0}]
        bitcell::patch v1 [expr {-$strap($net)}] $y_via $via $via
        bitcell::patch v1 [expr {$right_edge + $strap($net)}] $y_via $via $via
    }

    # Names on every cell's storage nodes, as the schematic's (x3_5_q for Q of cell X3_5), so the
    # benches can set each cell's state. LVS can't name the dummies' nodes, since the dummies are
    # interchangeable, and a drawn fault that breaks LVS would lose the names of the rest.
    set named {}
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            lappend named [list x${r}_$c [expr {$c + 1}] [expr {$r + 1}] {q qb}]
        }
    }
    foreach cell [loads::ring_cells] {
        set name x[string tolower [lindex $cell 0]]
        lassign [split $name _] kind tag
        set index [expr {$tag eq "b" ? -1 : $tag}]
        # a replica cell's QB is VDDA
        set nodes [expr {[lindex $cell end] eq "bitcell_replica" ? "q" : "q qb"}]
        switch -- $kind {
            xdb { lappend named [list $name [expr {$index + 1}] 0 $nodes] }
            xdt { lappend named [list $name [expr {$index + 1}] [expr {$span - 1}] $nodes] }
            xdl { lappend named [list $name 0 [expr {$index + 1}] $nodes] }
            xdr { lappend named [list $name [expr {$span - 1}] [expr {$index + 1}] $nodes] }
            default { error "dummy cell $name is on no edge of the ring" }
        }
    }
    foreach cell $named {
        lassign $cell name column row nodes
        foreach node $nodes {
            set x [dict get $plan ${node}_x]
            set y [dict get $plan ${node}_y]
            set x [expr {$column % 2 ? ($column + 1) * $width - $x : $column * $width + $x}]
            set y [expr {$row % 2 ? ($row + 1) * $height - $y : $row * $height + $y}]
            set x [bitcell::snap $x]
            set y [bitcell::snap $y]
            bitcell::patch m1 $x $y 0.14 0.14
            box values ${x}um ${y}um ${x}um ${y}um
            label ${name}_$node c m1
        }
    }

    # VSS shields on Metal2 between the facing bitlines of neighbouring columns, tied at every VSS rail
    for {set column 1} {$column < $span} {incr column} {
        set x [expr {$column * $width}]
        bitcell::rect m2 [expr {$x - $bitcell::shield / 2.0}] -0.1 [expr {$x + $bitcell::shield / 2.0}] [expr {$top_edge + 0.1}]
        for {set edge 0} {$edge <= $span} {incr edge 2} {
            set y [expr {$edge * $height}]
            set y [expr {$edge == 0 ? $y + $rail / 2.0 : ($edge == $span ? $y - $rail / 2.0 : $y)}]
            bitcell::patch v1 $x $y $via $via
        }
    }

    # dummy columns to VDDA at every VDDA rail, both bitlines on the right and the bar beside RBL
    foreach x [concat [lindex [bitlines 0] 1] [bitlines [expr {$span - 1}]]] {
        for {set edge 1} {$edge < $span} {incr edge 2} {
            bitcell::patch v1 $x [expr {$edge * $height}] $via $via
        }
    }

    # every cell of the replica column: the pull-up drain on QB strapped up to the VDDA rail, so Q
    # holds 0
    set x_tie [expr {$width - [dict get $plan qu_x]}]
    for {set row 0} {$row < $span} {incr row} {
        cell_rect m1 0 $row [expr {$x_tie - 0.15}] [dict get $plan y_p] [expr {$x_tie + 0.15}] $height
    }

    # wordlines on Metal3: dummy rows across the whole grid to the VSS straps, dummy columns out to
    # them, and each memory row across its 16 cells and out on Metal4
    foreach row [list 0 [expr {$span - 1}]] {
        set y [wordline $row]
        bitcell::rect m3 [expr {-$strap(VSS) - 0.15}] [expr {$y - $via / 2.0}] \
            [expr {$right_edge + $strap(VSS) + 0.15}] [expr {$y + $via / 2.0}]
    }
    for {set row 1} {$row < $span - 1} {incr row} {
        set y [wordline $row]
        set low [expr {$y - $via / 2.0}]
        set high [expr {$y + $via / 2.0}]
        # The VSS via below serves every row, so a replica row keeps a short landing for it, cut
        # off from the cell.
        set dummy_end [expr {$row <= $replica_rows ? 0 : $x_wl}]
        bitcell::rect m3 [expr {-$strap(VSS) - 0.15}] $low $dummy_end $high
        bitcell::rect m3 [expr {$right_edge - $x_wl}] $low [expr {$right_edge + $strap(VSS) + 0.15}] $high
        bitcell::rect m3 [expr {$width + $x_wl - 0.15}] $low [expr {$right_edge - $width - $x_wl + 0.15}] $high
        set x_via [expr {$width + $x_wl + 0.3}]
        bitcell::patch v3 $x_via $y $via $via
        bitcell::rect m4 -2.2 $low [expr {$x_via + 0.15}] $high
    }
    foreach x [list [expr {-$strap(VSS)}] [expr {$right_edge + $strap(VSS)}]] {
        foreach row [list 0 [expr {$span - 1}]] {
            bitcell::patch v2 $x [wordline $row] $via $via
        }
        for {set row 1} {$row < $span - 1} {incr row} {
            bitcell::patch v2 $x [wordline $row] $via $via
        }
    }

    # replica rows to a Metal3 strap in the gap beside memory column 0, down on Metal4 across the
    # bottom dummy row to WLR
    if {$replica_rows > 0} {
        set x_wlr $width
        for {set row 1} {$row <= $replica_rows} {incr row} {
            set y [wordline $row]
            bitcell::rect m3 [expr {$width - $x_wl}] [expr {$y - $via / 2.0}] [expr {$x_wlr + 0.1}] [expr {$y + $via / 2.0}]
        }
        bitcell::rect m3 [expr {$x_wlr - 0.1}] [expr {$height - 0.15}] [expr {$x_wlr + 0.1}] [expr {[wordline $replica_rows] + $via / 2.0}]
        bitcell::patch v3 $x_wlr $height $via $via
        bitcell::rect m4 [expr {$x_wlr - 0.1}] -1.0 [expr {$x_wlr + 0.1}] [expr {$height + 0.15}]
    }

    # bitlines of the memory columns and RBL run out below the array to their pins
    set x_rbl [lindex [bitlines 0] 0]
    set exits [list $x_rbl]
    for {set c 0} {$c < 16} {incr c} {
        lappend exits {*}[bitlines [expr {$c + 1}]]
    }
    foreach x $exits {
        bitcell::rect m2 [expr {$x - $via / 2.0}] -1.0 [expr {$x + $via / 2.0}] 0
    }

    # ports in the order of the array subcircuit
    set index 1
    for {set c 0} {$c < 16} {incr c} {
        label_port BL$c m2 [lindex [bitlines [expr {$c + 1}]] 0] -0.9 $index
        incr index
    }
    for {set c 0} {$c < 16} {incr c} {
        label_port BLB$c m2 [lindex [bitlines [expr {$c + 1}]] 1] -0.9 $index
        incr index
    }
    for {set r 0} {$r < 16} {incr r} {
        label_port WL$r m4 -2.1 [wordline [expr {$r + 1}]] $index
        incr index
    }
    label_port RBL m2 $x_rbl -0.9 $index
    label_port WLR m4 $width -0.9 [incr index]
    incr index
    label_port VDDA m2 [expr {-$strap(VDDA)}] [expr {$top_edge / 2.0 + $height / 2.0}] $index
    label_port VSS m2 [expr {-$strap(VSS)}] [expr {$top_edge / 2.0 + $height / 2.0}] [incr index]

    # write
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} {
            load $cell
            save
        }
    }
    foreach cell {bitcell array} {
        load $cell
        gds write $cell.gds
    }
    puts "array: [format %.3f [expr {$right_edge + 4.4}]] x [format %.3f [expr {$top_edge + 1.0}]] um with straps and pins"
} message]} {
    puts stderr "array.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
