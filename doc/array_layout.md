# Bitcell array layout

The array is drawn by `layout/array.tcl`, a Magic script that places the kit's own `sg13_lv_nmos` and
`sg13_lv_pmos` generators and wires them under the ordinary SG13G2 logic rules. `make layout` writes
`build/layout/bitcell.gds` and `build/layout/array.gds` (with their `.mag` views), together with
`build/layout/array.spice`, the array's schematic without its estimated wire loads, which LVS uses. Nothing
under `build/` is committed.

![Lower left corner of the array](plots/array_layout.png)

The picture (`make layout-plot`) shows the lower left corner: the VSS and VDDA straps on Metal2 at the
left, the dummy row at the bottom, the dummy column, and the first memory cells.

## The cell

The device sizes sit at the top of `layout/bitcell.tcl` and must agree with `cells/bitcell.spice`. LVS
compares them, so a resized schematic with an unchanged script fails there. The placement is computed from
the generated devices, so a new size only needs a new value.

Every gate runs vertically. The access and pull-down devices share one row of diffusion islands, the
pull-ups sit in the n-well above them, and the two pull-downs and the two pull-ups share their source
contacts in the middle of the cell. Q and QB cross on Metal1 between the two rows, and each storage node
climbs from its pull-down drain to its pull-up drain on Metal2.

| Layer | Use |
|---|---|
| Metal1 | VSS rail on the bottom edge, VDDA rail on the top edge, the cross-coupling |
| Metal2 | BL and BLB, vertical, and the storage-node stems |
| Metal3 | WL, horizontal |
| Metal4 | the memory wordlines out across the dummy column to their pins |

Each cell has its own ptap under the VSS rail and its own ntap under the VDDA rail, so the farthest N+
point lies 1.6 um from a tie. The array mirrors the cell left to right on odd columns and top to bottom on
odd rows, so every rail, tap and well is shared with a neighbour and all gates keep one direction.

| Figure | Value |
|---|---|
| cell pitch along the wordline | 4.28 um |
| cell pitch along the bitline | 3.00 um |
| cell area | 12.84 um2 |
| array with the dummy ring (18 x 18 cells) | 77.0 x 54.0 um |
| array with straps and pins | 81.4 x 55.0 um |

Mirrored columns put two bitlines of neighbouring columns face to face. Without a shield these two lines
coupled by 9 fF, half of a bitline's capacitance, so in a checkerboard read the bitline that should stay
high was pulled down by about half the swing of its neighbour. A VSS line on Metal2 now runs along every
column edge, tied to each VSS rail, and the coupling is 0.29 fF. The bitlines keep 0.30 um from the shield
rather than the 0.21 um minimum, which keeps a bitline under the 20 fF that the active power budget assumes.

## Dummy ring and pins

The ring has 68 cells and follows `cells/array.spice`. The dummy rows sit on the real bitlines, the dummy
columns have their own bitline pair tied to VDDA at every VDDA rail, and every dummy wordline runs on
Metal3 to the VSS strap. Every port is labelled on metal in the top cell.

| Port | Layer | Place |
|---|---|---|
| BL0 to BL15, BLB0 to BLB15 | Metal2 | bottom edge, 1 um below the array |
| WL0 to WL15 | Metal4 | left edge |
| VDDA | Metal2 | outer strap, left |
| VSS | Metal2 | inner strap, left |

## Sign-off

`signoff/array.toml` (kind analog) holds the bitcell and the array, with their layout in `build/layout/`,
and the corners tt, ss_cold and ff_hot. Its one row holds the capacitance of a bitline of the extracted
array, wire and cells together, to the 20 fF of the active power budget. The bench
(`benches/array_cap.sp`) drives BL0, then WL0, with a 1 V AC source behind 50 ohm at 100 MHz, holds the
other bitlines at VDDA and the other wordlines at VSS, and takes the capacitance from the admittance.

Results of `signoff run signoff/array.toml` at commit 57e98fe (extracted):

| Check | Result | Wall time |
|---|---|---|
| DRC, kit's KLayout deck, bitcell and array | 0 errors | 17 s |
| LVS, bitcell and array | match | 5 s |
| extraction (capacitance only) | done | 5 s |
| bitline_cap | 18.01 to 18.33 fF (worst at ss_cold) | 14 s |
| planted fault (wordlines across the dummy column) | caught by LVS | 5 s |

The whole run took 22 s. `signoff extract signoff/array.toml array` alone takes 3.4 s and `make layout`
0.9 s. Density and antenna rules are not run, and mismatch is not simulated on the array.

## Extracted loads against the estimates

The wire figures are the sum of every extracted capacitor on the net (`make wire-loads`, which runs
`layout/wire_loads.tcl` on the extraction of commit 57e98fe). The totals also hold the devices and come
from the bench at tt. The estimates are those of `cells/loads.tcl`.

| Net | Estimated wire | Extracted wire | Estimated total | Extracted total |
|---|---|---|---|---|
| BL0 | 6.48 fF | 14.62 fF | 11.88 fF | 18.17 fF |
| WL0 | 10.08 fF | 20.06 fF | 26.08 fF | 26.83 fF |
| VDDA | 298.08 fF | 281.73 fF | | |

BLB0 carries 14.43 fF of wire. The estimates assumed a 2.8 x 1.8 um cell and 0.2 fF/um, while the drawn
cell is 4.28 x 3.00 um and the bitline runs beside its shield, so the bitline and wordline wires are about
twice the estimate. The per-cell device loads are smaller than estimated (0.20 fF on a bitline, 0.42 fF on
a wordline), so the wordline total ends up close.

Once `signoff/bailrail.toml` lists the array with its layout, the full macro runs on this extraction and the
estimated wire loads of `cells/array.spice` no longer take part. The critical-row netlist still takes its
loads from `cells/loads.tcl`, whose wire figures should then come from this table.

## Own rule checks

`layout/rule_check.py` measures two SG13G2 rules on any GDS, OASIS or CIF layout and prints the worst figure
of each and every violation. It runs on KLayout's Python module (`$PYTHON_EXE`), because Magic and KLayout
offer no geometry operations to Tcl.

| Rule | What is measured |
|---|---|
| LU.b | every point of N+ active outside an n-well lies within 20 um of a contacted p+ substrate tie |
| M1.e, M1.f | space beside Metal1 wider than 0.3 um over a run above 1 um (0.22 um), and where width and run pass 10 um (0.6 um) |
| M2.e to M5.f | the same on Metal2 to Metal5 for lines wider than 0.39 um (0.24 um and 0.6 um) |
| TM2.bR | space beside TopMetal2 wider than 5 um over a run above 50 um (5 um) |

The distance to a tie is found by bisection on the area reached by the ties, grown by an inscribed
128-sided circle, so a figure can come out long by 0.03 % but never short. `make rules` runs the check on
the array at commit 57e98fe, in 8 s:

| Rule | Worst figure | Violations |
|---|---|---|
| LU.b | 1.596 um from a tie | 0 |
| M2.e | 0.400 um, between the VSS and VDDA straps | 0 |
| M1.e | no space under 1.22 um beside a wide rail over a run above 1 um | 0 |
| other rules | no line wide enough | 0 |

The cases in `tests/cases/rules/` are hand-written CIF, one clean and one for each kind of violation.
