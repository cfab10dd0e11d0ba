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

The macro of commit 7d92eaf (run I11, `make power-breakdown`), schematic periphery on the extracted
array. A read opens the row and five replica cells, closes the row once RBL trips and fires the 16
amplifiers and the replica at the falling edge. A write keeps its row open for the high phase and
fires no amplifier.

| block | rail | write uW | write VSS uA | read uW | read VSS uA | edge uW | edge VSS uA |
|---|---|---:|---:|---:|---:|---:|---:|
| headers' own drivers | VDD, VRET | 0.3 | 0.8 | -5.2 | -6.9 | -309.7 | -373.6 |
| PRE_N driver | VDDA | 10.1 | 8.4 | 9.7 | 8.1 | 95.1 | 10.3 |
| WDEN driver | VDDA | 12.7 | 11.4 | -0.0 | -0.7 | 117.1 | 12.6 |
| SAE and SAER drivers and loads | VDDP | 0.0 | 0.3 | 17.4 | 14.3 | -1.2 | -4.2 |
| row decoder and wordline drivers | VDDP | 25.5 | 21.1 | 29.4 | 23.7 | 151.4 | 6.5 |
| precharge, equaliser and keeper | VDDA | 82.4 | 0.0 | 27.2 | 0.0 | 110.5 | 0.0 |
| write drivers | VSS only | 0.0 | 60.0 | 0.0 | 1.4 | 0.0 | 601.4 |
| sense amplifiers | VDDP | 5.3 | 1.9 | 66.1 | 69.1 | 16.5 | -33.5 |
| Q stages on VDD | VDD | -0.0 | 0.0 | 13.5 | 0.0 | 0.1 | 0.0 |
| replica amplifier | VDDP | 0.1 | 0.0 | 4.3 | 4.3 | -0.5 | -0.5 |
| wire loads | VSS only | 0.0 | -0.0 | 0.0 | -0.0 | 0.0 | 33.0 |
| cells | VDDA | 8.4 | 16.7 | -0.5 | 19.7 | -7.7 | -221.2 |
| controller (VDDL) | VDDL, VDDC | 91.6 | 75.5 | 131.5 | 110.9 | 236.4 | 354.2 |
| macro, controller left out | VDD, VRET | 144.8 | | 162.0 | | 171.5 | |

| rail | write uA | read uA | edge uA |
|---|---:|---:|---:|
| VDD | 120.68 | 135.03 | 142.94 |
| VRET | -0.00 | -0.00 | 0.00 |
| VDDL | 76.37 | 109.54 | 197.02 |
| VDDA | 94.66 | 30.39 | 262.51 |
| VDDP | 25.81 | 97.68 | 138.45 |
| VDDC | 62.50 | 101.92 | 242.72 |

The mean of the write and the read (153.4 uW) is within 1.5 uW of the active bench, which averages
four pairs (152.0 uW, run I10). The read now costs 162.0 uW, against 219.2 uW with the full-swing
read and the earlier amplifier (run H3-11 below), and the write 144.8 against 164.9 uW. The bitlines
of a read (precharge and keeper, 27.2 uW, of which RBL's full swing is about 5 uW) went down by more
than half. The amplifiers take 66.1 uW of the read, their strobes 17.4 uW and the row decoder
29.4 uW, which with the Q stages is most of what is left. The write is dominated by its full-swing
bitlines, which the precharge restores (82.4 uW), and the row decoder.

The full-swing design of commit ddde22b, without the keeper (run H3-11), for comparison:

| block | rail | write uW | read uW |
|---|---|---:|---:|
| cells | VDDA | 10.8 | -1.3 |
| precharge and equaliser | VDDA | 83.1 | 59.0 |
| PRE_N driver | VDDA | 13.1 | 13.0 |
| WDEN driver | VDDA | 13.2 | 0.0 |
| row decoder and wordline drivers | VDDP | 18.8 | 22.8 |
| sense amplifiers | VDDP | 0.9 | 75.0 |
| replica amplifier | VDDP | 5.4 | 5.4 |
| SAE and SAER drivers and loads | VDDP | 18.7 | 37.9 |
| Q stages | VDD | 1.1 | 13.4 |
| headers' own | VDD, VRET | 0.0 | -5.9 |
| macro, controller left out | VDD, VRET | 164.9 | 219.2 |
| controller | VDDL | 98.9 | 131.7 |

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

The larger saving on the write side was in VDDP. A write fired the replica amplifier and the SAER
line with its 15 dummy loads only to raise DONE, which ended the cycle and restarted precharge, and
that cost 24 uW of the write's 170 uW (strobes 18.7 uW, replica 5.5 uW). The controller now fires no
strobe on a write and leaves its toggle alone, so precharge returns as soon as the row is down, and
the write's strobe and replica rows above read 0.0 and 0.1 uW.

## Keeper

The precharge cell holds a cross-coupled pair of 0.60/0.13 um PMOS devices from VDDA, each bitline's
keeper gated by the other bitline. It conducts only once the other bitline is low, so it never pulls
against the write driver or the cell that is discharging a bitline. In a write it feeds the undriven
bitline while the cell flips, and in a read it holds the high line against the column's leakage while
the pair floats. The access bench prints bl_undriven_min_mv, the lowest level of the undriven bitline
of column 15 during the program's two writes, from the rising edge to WDEN falling.

| run | corner | keeper | bl_undriven_min_mv |
|---|---|---|---:|
| H3-3 | ss_cold, 1.08 V, -20 C | none | 610 |
| H3-4 | ss_cold, 1.08 V, -20 C | 0.15/0.13 | 709 |
| I2 | ss_cold, 1.08 V, -20 C | 0.60/0.13 | 902 |
| I3 | ss_cold, 1.08 V, -20 C | 1.00/0.13 | 920 |

The undriven line still dips, because the cell pulls it down before the driven side has fallen far
enough to turn the keeper fully on. Widening the keeper beyond 0.60 um lifts the dip little and keeps
less of a held read's split (doc/failures.md), so 0.60 um is used. The README gives the level of the
latest sign-off run.

## Active power

| run | design | p_active_uw | p_ctrl_uw |
|---|---|---:|---:|
| H3-1 | commit 6a56dfd, full-swing read | 190.0 | 110.0 |
| H3-8 | commit e557aa5, keeper 0.15/0.13 | 196.5 | 110.4 |
| I4 | commit b7dc327, replica read (eight cells), resized amplifier, keeper 0.60 um, no strobe on a write | 155.3 | 106.2 |
| I9 | commit 2ed8846, five replica cells | 156.7 | 106.2 |
| I10 | the design of commit 7d92eaf: precharge, PRE_N driver and WLEN path sized down | 152.0 | 106.2 |

The aim of 120 uW is not met and stays open in signoff/pending. What is left is mostly in the
amplifiers' own charge, the write's full-swing bitlines and the row decoder, and each of those was
sized for a margin that the macro needs (the sense budget, the write at sf_cold and the early close).

## Runs

Every figure here is schematic periphery on the extracted array (the signoff tag is schematic).

| run | command | commit |
|---|---|---|
| I2, I3 | `signoff sim signoff/bailrail.toml access --corner ss_cold --at temp=-20` with a 0.60 and a 1.00 um keeper | 0743ed9 with the keeper widened |
| I4 | `signoff sim signoff/bailrail.toml active --corner tt` | b7dc327 |
| I9 | as I4 | 2ed8846 |
| I10 | as I4 | 0676a2e with the sizes of 7d92eaf |
| I11 | `make power-breakdown` | 7d92eaf |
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
