# bailrail

bailrail is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2, built from sg13_lv transistors at
1.2 V. Between bursts the array drops onto a 0.55 V retention pin (VRET) through PMOS headers and the
periphery is gated off, so the memory keeps its data at a fraction of its idle leakage. It serves the
register and scratch memories of a low-power accelerator. Every block is hand-written SPICE, the
controller is SystemVerilog synthesised onto the kit's standard cells, and every bench simulates the
whole circuit at transistor level in ngspice.

```
  CLK RST_N CE WE A[3:0] D[15:0] SLEEP                 VDD             VRET
   |    |    |  |    |      |      |                     |                |
 +-v----v----v--v----v------v------v------+     +--------v----------------v----+
 | bailrail_ctrl (sg13g2_stdcell, VDDL)   | RET | headers   HA: VDD  -> VDDA   |
 | input latches, WLEN WDEN SAE SAER,     |---->| break-    HR: VRET -> VDDA   |
 | PRE_N from DONE, sleep and wake, READY | PON | before-   HP: VDD  -> VDDP   |
 +--+-----------+-----------+-------------+---->| make      VDDP on MIM decap  |
    | AL WLEN   | DL DLN    | PRE_N SAE ISO     +----------+----------+--------+
    | CLAMP     | WDEN      | SAER RTOG               VDDA |     VDDP |
 +--v---------+ |    +------v--------------+               |          |
 | rowdec     | |    | precharge x16       |<--------------+          |
 | + clamps   | |    +---------+-----------+                          |
 | + replica  | |        BL BLB|                                      |
 +--+----+----+ |    +---------v-----------+                          |
    WL   WLR    +--->| array 16x16 in a    |                          |
    +--------------->| dummy ring (VDDA)   |                          |
                     +---------+-----------+                          |
                     | writedrv x16        |                          |
                     +---------+-----------+                          |
                     | senseamp x16 and a  |<-------------------------+
                     | replica (DONE)      |---> Q[15:0]
                     +---------------------+
```

## Results

Each figure is the worst over the corners and conditions of its row. All are tagged
**schematic**: the cells are simulated from their SPICE with the kit's junction areas and estimated wire
loads (no layout exists yet). Every figure comes from the run named in the last column.

Runs: **S1** is the whole `signoff run signoff/bailrail.toml` of commit 3e108f1, **R1** is
`signoff sim signoff/bailrail.toml retention` of commit 9b0652e (the retention bench ends inside its
hold from that commit on), and **C1** is `.ci/run` of commit 2d1e56b in a fresh clone. The circuit is
the same in all three, and the retention figures of C1 equal those of R1.

| Row | Limit | Worst figure | Where | Tag | Run | Status |
|---|---|---|---|---|---|---|
| Read access, clock to last Q bit | at most 8 ns | 6.99 ns | ss_cold, 1.08 V, 85 C | schematic | S1 | met |
| Hold SNM at 0.52 V, mean - 3 sigma of 40 | at least 50 mV | 132.0 mV | fs_hot | schematic | S1 | met |
| Read SNM at 1.08 V, mean - 3 sigma of 40 | at least 60 mV | 146.0 mV | fs_hot | schematic | S1 | met |
| Write margin at 1.08 V, mean - 3 sigma of 40 | at least 100 mV | 149.2 mV | sf_cold | schematic | S1 | met |
| Retention over idle power, 0.55 V, 27 and 85 C | at most 35 % | 47.6 % | sf_cold, 85 C | schematic | R1 | missed, pending |
| Wake to first correct read | at most 50 ns | 35.6 ns | ss_cold, -20 C | schematic | S1 | met |
| Bits wrong after the wake | 0 | 0 of 31 | ss_cold, -20 and 85 C | schematic | S1 | met |
| Active power, checkerboard write and read | at most 200 uW | 145.8 uW | tt, 1.2 V, 27 C | schematic | S1 | met |
| Model leakage against the transistors | within 25 % | not built | | model | | pending |
| Full array, bits wrong (256 checked) | 0 | 0 of 256 in each pattern | tt, both patterns | schematic | C1 | met |
| Critical row and column, bits wrong (31 checked) | 0 | 0 | all five corners, both patterns | schematic | S1 | met |
| Controller bench, reset test, flow and slacks | 0 failures, 0 unknowns, 0 violations, slack >= 0 | not built | | | | pending |
| Worst DRV of 40 at 85 C (stretch) | at most 300 mV | 131.5 mV | tt, 85 C | schematic | S1 | met |
| Hold SNM at 0.45 V (stretch) | at least 30 mV | not run | | | | listed in `signoff/pending` |

![Full array at tt: writes, interleaved reads and writes, the sleep edge with VDDA falling to VRET, and the wake with every row read back](doc/plots/pattern_full.png)

The plot is the full array at tt with the checkerboard (run S1, pattern_full, pat = 0), drawn by
`benches/plot_waves.py`. Q0 to Q3 are offset by 1.4 V each.

Other figures of the same runs, at their worst corner:

| Figure | Value | Where | Run |
|---|---|---|---|
| Retention over idle power without VDDL | 22.9 % | fs_hot, 85 C | R1 |
| HA, HP and Q-stage current from VDD in retention | 5.0, 2.1 and 4.4 nA | sf_cold, 85 C | R1 |
| Current into VRET in retention (signed) | +222 nA | fs_hot, 85 C | R1 |
| Current into VRET while awake (signed, the pin sinks) | -0.29 nA | sf_cold, 85 C | R1 |
| Charge returned into VRET on entry | 1.12 pC | ss_cold | R1 |
| VRET peak on entry | 552.6 mV | ff_hot, 27 C | R1 |
| VDDP drift over the last decade of the 20 ms hold | 627 mV | ss_cold, 27 C (not settled) | R1 |
| Precharge margin, column 15 resolved to PRE_N falling | 0.24 ns | ss_cold, -20 C | S1 |
| Controller power in the active bench (left out of active power) | 141.1 uW | tt, 1.2 V, 27 C | S1 |
| VDDA at the edge after the wake request | 99.99 % of VDD | ss_cold, -20 C | S1 |
| VDDA against VRET at the end of the pattern hold | within 2 mV | every corner | S1 |

The retention bench at ff_hot, 85 C stops with "Timestep too small" and gives no figure, and VDDP
is still falling at the end of the hold at ss_cold, 27 C. Both are written in `doc/failures.md`.

Rows that are not met, or not built yet, stand in `signoff/pending` with their reasons. CI prints that
list.

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off; only a run that ends in
SIGNOFF PASS is signed off), ngspice 45, Yosys with read_slang, tclsh with tcllib, GNU make, and
python3 with pytest and matplotlib. The IHP SG13G2 kit must be under `$PDK_ROOT/ihp-sg13g2`.

The main job writes a checkerboard into the full array at typical, reads it back interleaved with
writes, sends the macro into retention with the clock stopped, wakes it and reads every bit. It prints
the bit errors and writes `build/main/pattern_full.png`:

    make main

The tests:

    make test

`.ci/run` installs what it needs, builds everything, runs the tests and then `signoff run` on each
configuration in `signoff/`.

## Pins

| Pin | Direction | Rail | Function |
|---|---|---|---|
| CLK | in | VDDL | 100 MHz clock |
| RST_N | in | VDDL | asynchronous reset, active low, leaves the macro in retention |
| CE, WE | in | VDDL | cycle request and write select |
| A[3:0], D[15:0] | in | VDDL | address and write data |
| SLEEP | in | VDDL | 1 enters retention, 0 wakes (the clock must run to wake) |
| Q[15:0] | out | VDD | read data, held until the next read, low in retention |
| READY | out | VDDL | high while the macro takes cycles |
| VDD | supply | 1.08 to 1.32 V | active rail, headers, their drivers and the Q stage |
| VDDL | supply | as VDD | controller rail, a pin of its own only to measure its power |
| VRET | supply | 0.52 to 0.58 V | retention rail |
| VSS | supply | 0 V | ground |

## Operation

All inputs go through latches that are open while CLK is low, so they are set up before the rising
edge and may change right after it. A cycle is taken at a rising edge where CE and READY are both high.
At that edge precharge stops and the addressed wordline opens for the high phase. On a write, WDEN pulls
one bitline of each column low at the same time. At the falling edge the wordline closes, and on a read
the 16 StrongARM amplifiers fire (SAE). A replica amplifier with a full input split fires on every taken
cycle (SAER), and precharge restarts once its output (DONE) has turned and the replica wordline has
fallen, so the precharge margin tracks the corner. The input latches reopen only once WDEN and the
replica wordline are down. Q holds its value until the next read, so a write leaves it alone.

An edge that takes SLEEP high enters retention at once: READY falls, CLAMP holds every wordline low,
ISO drives Q low, PON turns HP off and RET starts the handover from HA to HR. The header drivers make
that handover a self-timed break-before-make from the single level RET, so the clock may stop right
after the sleep edge. An edge that takes SLEEP low turns HR off and HA and HP on. The next edge releases
CLAMP and ISO and raises READY, and the edge after that takes the first cycle. Q is not defined between
the release and the first read (the amplifiers' latches are skewed, and in run S1 at tt every bit read 1
there). Reset leaves the macro in retention, and it wakes through the same two edges.

Power is taken from a settled transient as V times I at each of VDD, VDDL and VRET. A pin that sinks
current counts as zero. The controller (VDDL) counts in idle and retention power and is left out of
active power.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | one block a file; `array.spice` is written by `array.tcl`, the wire-load estimates are in `loads.tcl` |
| `macro/` | the two tops, written by `tops.tcl` |
| `rtl/`, `flow/` | the controller and its synthesis and SPICE writer (`make ctrl`) |
| `benches/` | the ngspice decks, their measurement scripts, and `stimulus.tcl` with the inputs it writes to `stim/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures, wall time and plots |

## Wall time

`doc/walltime.md` tabulates the wall time of every bench and corner of run C1, written by
`doc/walltime.tcl`. The whole CI run took 98 minutes on 8 cores (signoff alone 97 minutes), well over the 30-minute aim. The
full-array benches dominate: pattern_full took 55 and 89 minutes for its two patterns and active 40
minutes, since each step solves about 3,500 PSP transistors (an estimate from the netlists) at reltol 1e-4. The ten critical pattern runs
come next at 15 to 20 minutes each. A shorter pattern program, the full array only for the
checkerboard's retention and read-back, and a leaner controller netlist would cut it most.
