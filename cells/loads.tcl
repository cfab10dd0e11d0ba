# Estimated array wire loads, until the array is drawn and extracted
#
# We assume a cell pitch of 2.8 um along the wordline and 1.8 um along the bitline (a logic-rule
# 6T cell of about 5 um2), an 18 x 18 footprint with the dummy ring, and 0.2 fF/um for a minimum
# wire with its neighbours. The per-cell loads are the access devices' gate and drain capacitance at
# the cell's sizes.

namespace eval loads {
    variable pitch_x_um 2.8
    variable pitch_y_um 1.8
    variable wire_ff_per_um 0.2
    variable span 18

    # bitline, one column of 18 cells
    variable bl_wire_ff [expr {$span * $pitch_y_um * $wire_ff_per_um}]
    # wordline, one row of 18 cells
    variable wl_wire_ff [expr {$span * $pitch_x_um * $wire_ff_per_um}]
    # VDDA mesh, a strap on every row and every column
    variable vdda_wire_ff [expr {2 * $span * $span * ($pitch_x_um + $pitch_y_um) / 2.0 * $wire_ff_per_um}]
    # periphery control lines across 16 columns (PRE_N, WDEN, SAE)
    variable column_line_ff [expr {16 * $pitch_x_um * $wire_ff_per_um}]

    # one cell as seen from its bitline (access drain) and its wordline (two access gates)
    variable cell_bl_ff 0.3
    variable cell_wl_ff 1.0
}

proc loads::ff {value} {
    return [format %.2ff $value]
}

# The dummy ring, as {name bitline bitline_bar}. The dummy rows sit on the real bitlines, the dummy
# columns on their own pair held at VDDA. Row -1 is tagged B.
proc loads::ring_cells {} {
    set cells {}
    for {set c 0} {$c < 16} {incr c} {
        lappend cells [list DB_$c BL$c BLB$c] [list DT_$c BL$c BLB$c]
    }
    for {set r -1} {$r <= 16} {incr r} {
        set tag [expr {$r < 0 ? "B" : $r}]
        lappend cells [list DL_$tag VDDA VDDA] [list DR_$tag VDDA VDDA]
    }
    return $cells
}
