# Estimated loads of the periphery and the dummy ring's names
#
# The periphery's column control lines (PRE_N, WDEN, SAE and SAER) are not drawn yet, so their wire is
# estimated from the array's drawn pitch of 4.28 um and 0.2 fF/um for a minimum wire with its
# neighbours. The array's own loads come from its extraction (cells/crit_section.tcl).

namespace eval loads {
    variable pitch_x_um 4.28
    variable wire_ff_per_um 0.2

    # periphery control lines across 16 columns
    variable column_line_ff [expr {16 * $pitch_x_um * $wire_ff_per_um}]

    # replica cells at the bottom of the left dummy column, on WLR
    variable replica_cells 5
}

proc loads::ff {value} {
    return [format %.2ff $value]
}

# SPICE number with an optional scale suffix, in farads, or "" when it can't be read
proc loads::farads {text} {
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

# The dummy ring, as {name bitline bitline_bar wordline subcircuit}. The dummy rows sit on the real
# bitlines, the right dummy column on a pair held at VDDA. The left column is the replica column: its
# bitline is RBL and its bar is held at VDDA. Every cell of it holds 0 on RBL's side, since a dummy
# there could power up balanced, and the replica cells at its bottom (rows 0 and up) open on WLR.
# Row -1 is tagged B.
proc loads::ring_cells {} {
    variable replica_cells
    set cells {}
    for {set c 0} {$c < 16} {incr c} {
        lappend cells [list DB_$c BL$c BLB$c VSS bitcell] [list DT_$c BL$c BLB$c VSS bitcell]
    }
    for {set r -1} {$r <= 16} {incr r} {
        set tag [expr {$r < 0 ? "B" : $r}]
        set wordline [expr {$r >= 0 && $r < $replica_cells ? "WLR" : "VSS"}]
        lappend cells [list DL_$tag RBL VDDA $wordline bitcell_replica]
        lappend cells [list DR_$tag VDDA VDDA VSS bitcell]
    }
    return $cells
}
