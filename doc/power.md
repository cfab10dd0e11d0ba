# Active power

The specification holds active power at most 200 uW for alternating checkerboard writes and reads at
100 MHz, at typical, 1.2 V and 27 C, with the controller's VDDL left out. The active bench measures it
on the full array as the supply voltage times the average current of VDD and VRET over four write and
read pairs, and prints the controller's VDDL apart as p_ctrl_uw. This page shows where that power goes
in one write and one read, and what the write does with its VDDA current.

## How the breakdown is taken

`make power-breakdown` writes a copy of macro/bailrail.spice into build/power in which every rail pin of
every instance in the top (VDD, VDDL, VRET, VDDA, VDDP, VDDC and VSS) sits behind a 0 V source of its
own. The headers stay directly on the rails they feed, and what they hand on is taken as the sum of the
other meters of that rail, so their row is what they take in from VDD and VRET less what they pass to
VDDA and VDDP. Each supply pin of the top gets a 1 Pohm tie to VSS (1 fA at 1.2 V), so that no node
is touched only by voltage sources, which broke the operating point under KLU. The deck (benches/power_breakdown.sp)
runs the active bench's stimulus on that copy with the sparse solver, which handles the chains of
zero-volt sources several times faster than KLU, and averages every meter over three windows:

| window | from | to | cycle |
|---|---|---|---|
| write | 100 ns | 110 ns | row 3 written with the inverse of what it holds, so every bit flips |
| read | 110 ns | 120 ns | row 3 read back |
| edge | 99.9 ns | 100.9 ns | the write's first nanosecond, as precharge ends and WDEN rises |

Power is 1.2 V times the current that a block's pins draw from every rail but VSS. The VSS columns
give the current each block returns to ground, which is the only view of the write drivers and which
includes the displacement current of the extracted bitline capacitance. Because the instances are
metered rather than named, a block added to the top shows up as a row under its subcircuit's name.
Over a single cycle the decoupling on VDDA and VDDP does not return exactly to its starting charge,
so the headers' row can come out slightly negative.

## Read and write at typical

The design of commit ddde22b, without the keeper (run H3-11, `make power-breakdown`), schematic
periphery on the extracted array. Run H3-2, the same design before the edge window was added, gave
the same write and read figures to 0.1 uW.

| block | rail | write uW | write VSS uA | read uW | read VSS uA | edge uW | edge VSS uA |
|---|---|---:|---:|---:|---:|---:|---:|
| cells | VDDA | 10.8 | 16.5 | -1.3 | 47.7 | 58.4 | -246.3 |
| precharge and equaliser | VDDA | 83.1 | 0.0 | 59.0 | 0.0 | -29.0 | 0.0 |
| PRE_N driver | VDDA | 13.1 | 10.4 | 13.0 | 10.3 | 122.3 | 11.9 |
| WDEN driver | VDDA | 13.2 | 12.0 | 0.0 | -0.5 | 119.9 | 13.2 |
| write drivers | VSS only | 0.0 | 61.0 | 0.0 | 1.1 | 0.0 | 653.6 |
| row decoder and wordline drivers | VDDP | 18.8 | 15.8 | 22.8 | 18.7 | 130.0 | -30.6 |
| sense amplifiers | VDDP | 0.9 | 0.2 | 75.0 | 74.0 | 47.6 | -65.8 |
| replica amplifier | VDDP | 5.4 | 4.8 | 5.4 | 5.1 | -1.2 | -0.4 |
| SAE and SAER drivers and loads | VDDP | 18.7 | 15.6 | 37.9 | 31.2 | -3.2 | -12.8 |
| Q stages | VDD | 1.1 | 0.0 | 13.4 | 0.0 | 0.0 | 0.0 |
| headers' own | VDD, VRET | 0.0 | 1.2 | -5.9 | -6.5 | -259.4 | -350.4 |
| macro, controller left out | VDD, VRET | 164.9 | | 219.2 | | 185.4 | |
| controller | VDDL | 98.9 | 80.4 | 131.7 | 109.5 | 240.6 | 394.0 |

With the keeper of commit e557aa5 (run H3-7, `make power-breakdown`):

| block | rail | write uW | write VSS uA | read uW | read VSS uA | edge uW | edge VSS uA |
|---|---|---:|---:|---:|---:|---:|---:|
| cells | VDDA | 9.0 | 16.8 | -0.9 | 47.8 | 30.5 | -227.2 |
| precharge, equaliser and keeper | VDDA | 85.3 | 0.0 | 60.8 | 0.0 | 53.0 | 0.0 |
| PRE_N driver | VDDA | 12.6 | 9.9 | 12.5 | 10.0 | 120.2 | 11.8 |
| WDEN driver | VDDA | 12.4 | 11.4 | 0.0 | -0.7 | 116.8 | 13.1 |
| write drivers | VSS only | 0.0 | 62.7 | 0.0 | 1.7 | 0.0 | 659.6 |
| row decoder and wordline drivers | VDDP | 18.6 | 15.5 | 22.6 | 18.6 | 129.5 | -24.8 |
| sense amplifiers | VDDP | 4.6 | 1.2 | 81.3 | 81.1 | 43.6 | -60.1 |
| replica amplifier | VDDP | 5.5 | 4.8 | 5.3 | 5.1 | -1.2 | -0.4 |
| SAE and SAER drivers and loads | VDDP | 18.7 | 16.1 | 37.9 | 30.8 | -3.0 | -12.0 |
| Q stages | VDD | 1.1 | 0.0 | 13.5 | 0.0 | 0.0 | 0.0 |
| headers' own | VDD, VRET | 2.3 | 3.4 | -6.3 | -7.3 | -290.8 | -376.8 |
| macro, controller left out | VDD, VRET | 170.0 | | 226.6 | | 198.7 | |
| controller | VDDL | 99.3 | 80.7 | 132.1 | 110.1 | 239.5 | 393.5 |

By rail, in uA:

| rail | write, H3-11 | read, H3-11 | write, H3-7 | read, H3-7 |
|---|---:|---:|---:|---:|
| VDD | 137.4 | 182.7 | 141.7 | 188.9 |
| VDDA | 100.1 | 58.9 | 99.3 | 60.3 |
| VDDP | 36.4 | 117.5 | 39.5 | 122.6 |
| VDDL | 82.4 | 109.7 | 82.7 | 110.1 |
| VRET | 0.0 | 0.0 | 0.0 | 0.0 |

The mean of the write and the read (192.1 uW without the keeper, 198.3 uW with it) is within 2 uW of
the active bench, which averages four pairs.

The read is dominated by VDDP. The sense amplifiers take 75 uW, their strobes 38 uW and the decoder
23 uW, while the bitlines (precharge, 59 uW) cost less than the amplifiers. The cells return 47.7 uA
to VSS in the read, which is the bitlines' discharge through the open row. With the full-phase
wordline each low bitline falls by about 1 V.

## Where the write's VDDA current goes

The write drivers return 61.0 uA to VSS. That is the driven bitline of each of the 16 columns taken
from VDDA to VSS once a cycle, and it gives a bitline of about 32 fF (61.0 uA times 10 ns over 16
times 1.2 V), not the 20 fF that the precharge devices were sized for. The rest of the write's
100.1 uA of VDDA is:

| share | uA | what it is |
|---|---:|---|
| driven bitlines | 61.0 | full swing on 16 bitlines of about 32 fF |
| undriven bitlines | 8.2 | precharge current above the write drivers' return, restoring the undriven side after the flipping cell pulled it down |
| PRE_N driver | 10.9 | the PRE_N line and 16 precharge cells' gates, once a cycle, as in a read |
| WDEN driver | 11.0 | the WDEN line and 32 stack gates of 1.2 um |
| cells | 9.0 | the 16 flipping cells' own nodes and their crowbar while they flip |

So the 39 uA above the driven bitlines' swing is the two line drivers, the flipping cells and the
undriven side's droop, and none of it is crowbar between precharge and the write stacks. Over the
write's first nanosecond (the edge window of run H3-11) the precharge cells give 24 fC back to VDDA,
which PRE_N's rising edge couples in through their gates, while the write drivers take 654 fC from
the bitlines. An overlap of PRE_N and WDEN would show there as charge drawn from VDDA. We therefore
left the PRE_N and WDEN drivers as they are.

The larger saving on the write side is in VDDP. A write fires the replica amplifier and the SAER line
with its 15 dummy loads only to raise DONE, which ends the cycle and restarts precharge. That costs
24 uW of the write's 170 uW (strobes 18.7 uW, replica 5.5 uW). Precharge could restart from the
falling edge on a write instead, once WDEN is down, which is a change to the controller's DONE and
toggle logic that has not been made or simulated.

## Keeper

The precharge cell holds a cross-coupled pair of 0.15/0.13 um PMOS devices from VDDA, each bitline's
keeper gated by the other bitline. It conducts only once the other bitline is low, so it never pulls
against the write driver or the cell that is discharging a bitline. In a write it feeds the undriven
bitline while the cell flips, 73 fC over the write's first nanosecond at typical (the precharge row's
edge window, 44 fC drawn in run H3-7 against 24 fC returned in run H3-11). The access bench prints
bl_undriven_min_mv, the lowest level of the undriven bitline of column 15 during the program's two
writes, from the rising edge to WDEN falling.

| run | corner | keeper | bl_undriven_min_mv | read_access (ns) | precharge_margin_ns | bit errors |
|---|---|---|---:|---:|---:|---:|
| H3-10 | tt, 1.08 V, -20 C | none | 579 | 6.427 | 0.983 | |
| H3-9 | tt, 1.08 V, -20 C | 0.15/0.13 | 688 | 6.432 | 0.982 | 0 |
| H3-9 | tt, 1.08 V, 85 C | 0.15/0.13 | 708 | 6.443 | 0.988 | 0 |
| H3-3 | ss_cold, 1.08 V, -20 C | none | 610 | 6.801 | 1.217 | 0 |
| H3-4 | ss_cold, 1.08 V, -20 C | 0.15/0.13 | 709 | 6.806 | 1.217 | 0 |
| H3-6 | sf_cold, 5 mismatch samples | 0.15/0.13 | 643 to 737 | 6.399 to 6.439 | | 0 in every sample |

A keeper of this size does not hold the undriven bitline at VDDA. It lifts the lowest level by about
100 mV, most likely because the cell pulls the bitline down before the driven side has fallen far
enough to turn the keeper fully on (not traced). At 0.30/0.13 um the access bench at ss_cold stopped
in the wake with "timestep too small" (run H3-5). A probe deck of the same program with more nodes
saved, which is not kept in the project, stopped at the same point (26.25 ns, node sup) with the
0.15/0.13 and 0.15/0.26 keepers as well, and ran through without a keeper. The smallest device is
kept because the access and macro_write benches ran through with it. The other macro benches
(pattern_crit, pattern_full, wake, retention, power_up, model) have not been run with the keeper, and
they may stop in the wake the same way.

The keeper costs power in the full-swing read. With the low bitline near VSS, the keeper holds the
high one at VDDA, and the amplifiers then take 6.3 uW more (81.3 against 75.0 uW in runs H3-7 and
H3-11). The write costs 5.1 uW more, mostly in the amplifiers as well (4.6 against 0.9 uW), which was
not traced. With a read split limited to about 200 mV, the keeper stays nearly off in a read, and it
then gives little help either against the column's leakage when a limited split is held with the
clock high.

## Active power

| run | design | p_active_uw | p_ctrl_uw |
|---|---|---:|---:|
| H3-1 | commit 6a56dfd, no keeper | 190.0 | 110.0 |
| H3-8 | commit e557aa5, keeper 0.15/0.13 | 196.5 | 110.4 |

The keeper takes 6.4 uW of the 10 uW that was left under the specification's 200 uW, and no bit was
read wrong in either run. The write side offers no waste of that size on VDDA, so the aim of 120 uW
rests on the limited read split, the smaller amplifier and the write's replica strobe above.

## Runs

Every figure here is schematic periphery on the extracted array (the signoff tag is schematic).

| run | command | commit |
|---|---|---|
| H3-1 | `signoff sim signoff/bailrail.toml active --corner tt` | 6a56dfd |
| H3-2 | `make power-breakdown` | ddde22b, before the edge window |
| H3-11 | `make power-breakdown` | ddde22b |
| H3-3 | `signoff sim signoff/bailrail.toml access --corner ss_cold --at temp=-20` | 8c6dc81 |
| H3-4 | as H3-3, with the 0.15/0.13 keeper | e557aa5 |
| H3-5 | as H3-3, with a 0.30/0.13 keeper | e557aa5 with the keeper widened |
| H3-6 | `signoff sim signoff/bailrail.toml macro_write --corner sf_cold` | e557aa5 |
| H3-7 | `make power-breakdown` | e557aa5 |
| H3-8 | `signoff sim signoff/bailrail.toml active --corner tt` | e557aa5 |
| H3-9 | `signoff sim signoff/bailrail.toml access --corner tt` | e557aa5 |
| H3-10 | as H3-9 at -20 C, without the keeper (the 85 C point was stopped) | ddde22b |
