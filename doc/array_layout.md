# Bitcell array layout

The array is drawn by `layout/array.tcl`, a Magic script that places the kit's own `sg13_lv_nmos` and
`sg13_lv_pmos` generators and wires them under the ordinary SG13G2 logic rules. `make layout` writes
`build/layout/bitcell.gds` and `build/layout/array.gds` (with their `.mag` views), together with
`build/layout/array.spice`, the array's schematic, which LVS uses. Nothing under `build/` is committed.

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

`make layout` prints the cell and the array it draws. The figures below are from run A4 (`make layout`
at commit 50ceba8), tagged extracted as figures of the drawn layout.

| Figure | Value |
|---|---|
| cell pitch along the wordline | 4.28 um |
| cell pitch along the bitline | 3.04 um |
| cell area | 13.01 um2 |
| array with the dummy ring (18 x 18 cells) | 77.04 x 54.72 um |
| array with straps and pins | 81.44 x 55.72 um |

Mirrored columns put two bitlines of neighbouring columns face to face. Without a shield these two lines
coupled by 9 fF, half of a bitline's capacitance, so in a checkerboard read the bitline that should stay
high was pulled down by about half the swing of its neighbour. A VSS line on Metal2 now runs along every
column edge, tied to each VSS rail, and the coupling is 0.29 fF. The bitlines keep 0.30 um from the shield
rather than the 0.21 um minimum, which keeps a bitline under the 20 fF that the active power budget assumes.

## Dummy ring and pins

The ring has 68 cells and follows `cells/array.spice`. The dummy rows sit on the real bitlines, the right
dummy column has its own bitline pair tied to VDDA at every VDDA rail, and every dummy wordline runs on
Metal3 to the VSS strap. Every port is labelled on metal in the top cell.

The left dummy column is the replica column. Its left bitline is RBL, which leaves the array at the bottom
like the data bitlines, and its right bitline stays tied to VDDA. The cells at the bottom of the column
(DL_0 and up, five of them, set by `replica_cells` in `cells/loads.tcl`, which both the layout and the
schematic read) are replica cells. Each has its QB pull-up drain strapped on Metal1 to the VDDA rail, so
QB is VDDA and Q holds 0, and a read pulls RBL down through the access device and pull-down exactly as a
data cell pulls its bitline. Their wordlines run right on Metal3 into the gap beside the first memory
column, where a Metal3 strap joins them and drops to Metal4 below them to cross the bottom dummy row to
the WLR pin. The data wordlines keep their own Metal3 and Metal4, so nothing of a data row touches WLR.
The other cells of the column keep their wordline on VSS and leak onto RBL like the data cells. In the
schematic a replica cell is `bitcell_replica`, which `cells/array.tcl` copies from `cells/bitcell.spice`
with QB renamed VDDA, so the two cells can't differ in their devices. The row decoder holds WLR open for
the whole high phase, so RBL always falls to VSS, and on a read it closes the data rows once RBL falls
through its detector's trip point.

The number of replica cells sets the split that the early close leaves. Eight cells gave 196 to
277 mV over the five corners (runs H1-11 to H1-15, commit a4708ca), below the 241 mV that the sense
amplifier's budget asks for (doc/sense_margin.md), so the column now has five. The README gives the
split of the latest sign-off run at every corner.

| Port | Layer | Place |
|---|---|---|
| BL0 to BL15, BLB0 to BLB15 | Metal2 | bottom edge, 1 um below the array |
| WL0 to WL15 | Metal4 | left edge |
| RBL | Metal2 | bottom edge, below the replica column |
| WLR | Metal4 | bottom edge, between the replica column and column 0 |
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
from the bench at tt. The estimates are those that `cells/loads.tcl` held at that commit.

| Net | Estimated wire | Extracted wire | Estimated total | Extracted total |
|---|---|---|---|---|
| BL0 | 6.48 fF | 14.62 fF | 11.88 fF | 18.17 fF |
| WL0 | 10.08 fF | 20.06 fF | 26.08 fF | 26.83 fF |
| VDDA | 298.08 fF | 281.73 fF | | |

BLB0 carries 14.43 fF of wire. The estimates assumed a 2.8 x 1.8 um cell and 0.2 fF/um, while the drawn
cell is 4.28 x 3.04 um and the bitline runs beside its shield, so the bitline and wordline wires are about
twice the estimate. The per-cell device loads are smaller than estimated (0.20 fF on a bitline, 0.42 fF on
a wordline), so the wordline total ends up close.

Since `signoff/bailrail.toml` lists the array with its layout, the full macro runs on this extraction. The
critical section below is written from it as well, so no array load is typed in anywhere.

## Critical section

Most macro benches (access and macro_write, pattern_crit, wake, power_up and sae_split) follow one row and
one column, so they run on `macro/bailrail_crit.spice`, whose array is the subcircuit `array_crit`. It has
the ports of `array` and is written by `make all` into `build/crit/array_crit.spice`: the drawn array is
extracted (`signoff extract signoff/array.toml array`) and `cells/crit_section.tcl` is run on
`build/extracted/array.spice`. The section is extraction output, so it is never committed and always
follows the current layout.

The script places every extracted device in the cell whose storage nodes it touches (x15_3_q and x15_3_qb
belong to cell 15_3, xdl_b_q to the dummy cell DL_B) and gives it its role there: access device, pull-down
or pull-up. A replica cell has no QB net, since QB is VDDA, so its far access device has both ends on VDDA
and touches no storage node. The script keeps such shorted devices as extracted and requires one for each
replica cell. A device it can't place, or a cell without exactly two of each (one access device in a
replica cell), stops the script. Then:

- a kept cell keeps its six devices exactly as extracted;
- every other cell, the dummy ring included, is lumped: its pull-downs and pull-ups are removed, both storage
  nodes are tied to VSS, and its two access devices stay as extracted;
- every extracted capacitor stays, with the lumped storage nodes renamed to VSS, and a capacitor left with
  both ends on one net is dropped.

The kept cells are a list at the top of the script, `{row 15} {column 15} {column dl}` by default (49
cells). The replica column is kept whole because RBL must fall at its own rate, through its own cells, for
the read wordline to close as it does in the full array. An entry is a row (0 to 15, or dt and db for the
dummy rows), a column (0 to 15, or dl and dr) or one cell by its extracted name (`{cell dl_b}`).
`benches/stimulus.tcl` reads the same list for the `.ic` lines of the kept cells (`xdut.xarr.x15_3_q`,
and Q alone in a replica cell) and the bits it checks.

We lump this way because every line then sees each access device's own gate, junction and overlap load,
and its leakage from the device models at each corner, with nothing typed in. With both storage nodes at
VSS, each access device leaks onto its line as a cell holding the opposite data would, on both lines of the
pair, and a lumped cell never fights a write. Note that a read or a write of a lumped row discharges both
lines of every lumped column through the open access devices. No bench checks those bits, and precharge
restores the lines before the next cycle.

Capacitors between VDDA and VSS are kept, although both nets are supplies. VDDA is switched by the headers
between VDD and VRET, and the wake, the charge returned into VRET and VDDA's overshoot above VDD all move
its charge, so its 76.6 fF straight to VSS and the lumped storage nodes' capacitance to VDDA stay, as in the
full array. What the section leaves out are the removed inverters' own junctions and leakage on VDDA (the 586
pull-ups and 586 pull-downs of 293 cells). The retention, active and full pattern benches run on the whole extracted array and
hold them.

The table gives the capacitance of each line as the sum of every capacitor on the net, and the devices'
loads come from the models on top of it. The section's figures are from run H1-1 (`make all` at commit
c0701b9, the script's own summary, extracted). The old critical top, at commit c72a471, carried the typed loads of `cells/loads.tcl` plus
the capacitors of each extracted bitcell it placed, so the wire of the real cells was counted twice.

| Net | Old critical top (typed and bitcells) | Critical section (extracted) | Devices on the net in the section |
|---|---|---|---|
| BL15 | 22.36 fF | 14.76 fF | 18 access devices, 16 kept |
| BLB15 | 22.36 fF | 14.42 fF | 18 access devices, 16 kept |
| WL15 | 36.21 fF | 20.06 fF | 32 access gates, all kept |
| VDDA | 303.72 fF | 279.31 fF | 62 pull-ups kept, 72 dummy-column access devices |
| BL0 (lumped column) | 20.30 fF | 14.76 fF | 18 access devices, 1 kept |

The section's figures equal the whole extracted array's, because no capacitor on a line is lost, only
renamed. The old BL0 held 5.1 fF of typed device load (0.3 fF a cell), which the models now supply.

The benches on both tops at tt (1.08 V, -20 and 85 C for access, 1.2 V and 27 C for pattern_crit with
pat = 0), ss_cold (1.08 V, -20 and 85 C) and, for sae_split, ss_cold and ff_hot at their own conditions.
Old is commit c72a471 (runs H1-2 to H1-4 and H1-9), new is commit 4a7485d or c0701b9, which write the
same section (runs H1-5 to H1-7 and H1-10). Each ran beside one other ngspice run of ours on a shared
host, so the wall times are a guide only.

| Bench and corner | Figure | Old | New |
|---|---|---|---|
| access, tt | t_access_ns, -20 and 85 C | 6.461 and 6.471 | 6.459 and 6.470 |
| access, tt | precharge_margin_ns, -20 and 85 C | 0.977 and 0.979 | 0.980 and 0.981 |
| access, tt | bit_errors | 0 | 0 |
| access, tt | ngspice elapsed, -20 and 85 C | 98 and 89 s | 128 and 121 s |
| access, ss_cold | t_access_ns, -20 and 85 C | 6.844 and 6.858 | 6.842 and 6.857 |
| access, ss_cold | precharge_margin_ns, -20 and 85 C | 1.225 and 1.229 | 1.228 and 1.232 |
| access, ss_cold | ngspice elapsed, -20 and 85 C | 98 and 95 s | 123 and 111 s |
| pattern_crit, tt | bit_errors (of 31) | 0 | 0 |
| pattern_crit, tt | precharge_margin_ns | 0.741 | 0.743 |
| pattern_crit, tt | vdda_over_vdd_mv | 26.07 | 27.23 |
| pattern_crit, tt | ngspice elapsed | 514 s | 662 s |
| sae_split, ss_cold and ff_hot | split_mv | 1094.3 and 1300.3 | 1091.2 and 1279.0 |

The section costs about a quarter to a third more run time, which is its 586 lumped access devices, and
the timing of the critical row and column moves by under 4 ps. The split at ff_hot is 21 mV smaller. The
lumped cells now leak onto both lines of a pair where the old loads leaked nothing, but the share of this
in the change was not measured. The wake bench on the section
at ss_cold (run H1-8, commit 1483045) gives a wake time of 35.58 ns at -20 C and 35.57 ns at 85 C and no
bit wrong of 31, and was not run on the old top in this session.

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
128-sided circle, so a figure can come out long by 0.03 % but never short. For the spacing rules each
shape's wide part is measured against every other shape whole, within a window around it. We measure
against the whole neighbour because a neighbour cut into its own wide and narrow pieces splits the facing
edge at the step, and each piece alone can fall short of the run. A 0.5 um Metal1 line 0.20 um from a
neighbour whose width steps from 0.35 to 0.20 um along a 1.2 um run (`tests/cases/rules/metal1_step.cif`)
was passed that way, while the kit's deck reports M1.e on it (run A5, the kit's `run_drc.py` with its
metal1 table on a GDS copy of the case). A layout with no shape on any of the layers
measured stops the check, since it would otherwise pass every rule with nothing measured.

`make rules` runs the check on the array. Run A4 (commit 50ceba8) took 4.7 s:

| Rule | Worst figure | Violations |
|---|---|---|
| LU.b | 1.596 um from a tie | 0 |
| M2.e | 0.400 um, between the VSS and VDDA straps | 0 |
| M1.e | no space under 1.22 um beside a wide rail over a run above 1 um | 0 |
| other rules | no line wide enough | 0 |

The cases in `tests/cases/rules/` are hand-written CIF, one clean and one for each kind of violation.
