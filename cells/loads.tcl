# Array loads of the critical netlist, which keeps row 15 and column 15 as cells
#
# The wire figures are from the extracted array (`make wire-loads`: BL0 14.76 fF, BLB0 14.57 fF, WL0
# 20.06 fF, VDDA 279.3 fF), typed in here and to be taken again whenever the cell is redrawn. The
# per-cell loads are the access devices' gate and drain capacitance at the cell's sizes, which the
# extraction leaves to the device models. The periphery's column lines are still estimated, from the
# drawn pitch of 4.28 um and 0.2 fF/um for a minimum wire with its neighbours.

namespace eval loads {
    variable pitch_x_um 4.28
    variable wire_ff_per_um 0.2

    variable bl_wire_ff 14.76
    variable wl_wire_ff 20.06
    variable vdda_wire_ff 279.3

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
