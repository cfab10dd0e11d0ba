# bailrail

bailrail is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2, built from sg13_lv transistors at
1.2 V. Between bursts the array drops onto a 0.55 V retention pin (VRET) through PMOS headers and the
periphery and most of the controller are switched off, so the memory keeps its data at about a fifth
of its idle power. It serves the register and scratch memories of a low-power accelerator. Every
block is hand-written SPICE, the bitcell array is drawn in Magic and simulated from its extraction,
the controller is SystemVerilog synthesised onto the kit's standard cells, and every macro bench
simulates the whole circuit at transistor level in ngspice.

```
  CLK RST_N SLEEP             CE WE A[3:0] D[15:0]           VDD  VDDL         VRET
   |    |    |                  |   |   |      |               |    |             |
 +-v----v----v-----------+   +--v---v---v------v----------+  +-v----v-------------v-----+
 | bailrail_wake (VDDL)  |   | bailrail_ctrl (VDDC)       |  | headers                  |
 | sleep latch, AWAKE,   |<->| input latches, clock gates |  | HA: VDD  -> VDDA         |
 | PRIME, RET PON CLAMP  |   | SAE SAER, PRE_N from DONE  |  | HR: VRET -> VDDA         |
 | ISO, isolation gates  |   +--+---------+---------+-----+  | HP: VDD  -> VDDP         |
 +--+----+---------------+      | AL      | DL DLN  | SAE   |  | HC: VDDL -> VDDC         |
    |    | WLEN WDEN PRE_N      |         |         | SAER  |  | break-before-make, MIM   |
    |    +--------------+       |         |         |       |  +---+-------+--------+----+
    | RET PON CLAMP ISO |       |         |         |       |   VDDA    VDDP     VDDC
 +--v-----------+  +----v-------v--+  +---v---------v----+  |
 | to headers,  |  | rowdec, WLEN  |  | line drivers:    |  |
 | rowdec, Q    |  | buffer with   |  | PRE_N, WDEN on   |  |
 +--------------+  | RBL detector, |  | VDDA; SAE, SAER  |  |
                   | clamps, WLR   |  | on VDDP          |  |
                   +----+-----+--^-+  +--+-----+---------+  |
                     WL |  WLR|  |RBL    |     |            |
                   +----v-----v--+-------v-----v---------+  |
                   | array 16x16 in a dummy ring (VDDA), |  |
                   | replica column (5 cells on RBL),    |  |
                   | precharge and keeper x17,           |  |
                   | writedrv x16, senseamp x16 and a    |--+--> Q[15:0]
                   | replica (DONE)                      |
                   +-------------------------------------+
```

## Results

Each figure is the worst over the corners and conditions of its row, from run **C16**, `.ci/run` of
commit 891a004 in a fresh clone with an empty HOME. The bitcell and the array are simulated from their
extracted layout (the critical row and column from a section of the extracted array that the build
writes), and the periphery and controller from their SPICE and synthesised netlists. Tags:
**extracted** is a bench on the extracted cell alone, **schematic** a macro bench (extracted array
and cells, schematic periphery, which signoff calls schematic), **model** the real-number model (its row compares it with a macro bench), and
**logic** the controller's RTL and flow.

| Row | Limit | Worst figure | Where | Tag | Status |
|---|---|---|---|---|---|
| Read access, clock to last Q bit | at most 8 ns | 6.69 ns | ss_cold, 1.08 V, 85 C | schematic | met |
| Hold SNM at 0.52 V, mean - 3 sigma of 40 | at least 50 mV | 142.6 mV | fs_hot | extracted | met |
| Read SNM at 1.08 V, mean - 3 sigma of 40 | at least 60 mV | 152.6 mV | fs_hot | extracted | met |
| Write margin at 1.08 V, mean - 3 sigma of 40 | at least 100 mV | 124.2 mV | sf_cold | extracted | met |
| Retention over idle power, 0.55 V, 27 and 85 C | at most 35 % | 21.1 % | fs_hot, 85 C | schematic | met |
| Wake to first correct read | at most 50 ns | 35.33 ns | ss_cold, 85 C | schematic | met |
| Bits wrong after the wake | 0 | 0 of 31 | ss_cold, -20 and 85 C | schematic | met |
| Active power, checkerboard write and read | at most 200 uW | 152.2 uW (controller 106.2 uW, left out) | tt, 1.2 V, 27 C | schematic | met |
| Model leakage against the transistors (VRET current in retention) | within 25 % | 7.51 % | ss_cold | model | met |
| Full array, bits wrong (256 checked) | 0 | 0 of 256 in each pattern | tt, both patterns | schematic | met |
| Critical row and column, bits wrong (31 checked) | 0 | 0 | all five corners, both patterns | schematic | met |
| Controller bench, failed checks | 0 | 0 | | logic | met |
| Controller reset test, unknown outputs | 0 | 0 | | logic | met |
| Controller flow, routing violations | 0 | 0 | | logic | met |
| Controller setup and hold slack, 5 % derate | at least 0 ns | 0.942 and 0.117 ns slow, 1.557 and 0.136 ns fast | | logic | met |
| Worst DRV of 40 at 85 C (stretch) | at most 300 mV | 116.3 mV | tt, 85 C | extracted | met |
| Hold SNM at 0.45 V (stretch) | at least 30 mV | 111.6 mV | fs_hot | extracted | met |

Rows of our own, run with the specification's in the same sign-off:

| Row | Limit | Worst figure | Where | Tag |
|---|---|---|---|---|
| Smallest split at SAE on column 15 over the reads of row 15 | at least 241 mV | 335.0 mV | sf_cold, pat 0 (largest 421.0 mV, tt) | schematic |
| Widest read wordline (WL15 at half rail) | at most 4 ns | 0.456 ns | ss_cold (smallest 0.175 ns, ff_hot) | schematic |
| Row 15 read at the ordinary clock and after 1 us of clock high, column 15 leaking most: bits wrong | 0 | 0 | ff_hot and fs_hot | schematic |
| Split at SAE on that ordinary read | at least 241 mV | 410.0 mV | fs_hot (429.1 mV at ff_hot) | schematic |
| Split at SAE after 1 us of clock high | at least 121 mV | 321.3 mV | ff_hot (407.7 mV at fs_hot) | schematic |
| Row 15 written after a read, both ways, 5 mismatch samples: bits wrong | 0 | 0 | sf_cold | schematic |
| Power-up: nodes out of the reset state, both supply orders, 5 samples | 0 | 0 | ff_hot, both orders | schematic |
| Power-up: charge returned into VRET | at most 2 pC | 0.015 pC | ff_hot, VDD first | schematic |
| Power-up: forward current into HR's well | at most 1 uA | 42.4 nA | ff_hot | schematic |
| Power-up: settled current sunk by a pin, VDD first | at most 1 uA | 15.4 pA | ff_hot | schematic |
| Simulated controller netlists, setup and hold slack, 5 % derate, ideal clock | at least 0 ns | 1.196 and 0.201 ns slow, 1.663 and 0.087 ns fast | | logic |
| Bitline capacitance of the extracted array (signoff/array.toml) | at most 20 fF | 18.48 fF | ss_cold | extracted |

The planted faults are each caught in C16. `signoff/bailrail.toml` holds two circuit faults, one
layout fault and one logic fault, and `signoff/array.toml` one more layout fault:

| Fault | Kind | Slip | Caught by |
|---|---|---|---|
| writedrv_data_swapped | circuit (write driver) | data gates swapped, every column writes the inverse | read access |
| controller_discharge_on_vret | circuit (headers) | the VDDC discharge device's drain on VRET instead of VDDC | the model's leakage row |
| dummy_rows_on_vdda | layout (array script) | the dummy rows' wordlines drawn to VDDA | the model's leakage row |
| latch_open_under_wordline | logic (controller) | input latches open under a still open row | controller bench |
| wordline_into_dummy | layout (array script) | a wordline drawn on across the dummy column | LVS |

In C16 both configurations end in SIGNOFF PASS. The run before it, of commit 98df9f9, failed on
power_up_state alone: in one mismatch sample a data cell stayed balanced at mid-rail after power-up
and drew 0.58 uA through HR. VRET's ramp in the power-up deck was one straight piece, and with the
long steps that followed it the simulator held the cell on its unstable midpoint. The deck now draws
that ramp in short pieces and the same cell resolves; the circuit was not changed (doc/power_up.md,
doc/failures.md).
`signoff/pending` lists what lies outside signoff's checks and is open: the misses that `make
crossings` found outside CI (doc/crossings.md), the routed controller's unchecked WDEN_RAW gate
(doc/controller.md), the active power aim of 120 uW and the CI time budget (below).

![Full array at tt: writes, the sleep edge with VDDA falling to VRET, and the wake with every row read back](doc/plots/pattern_full.png)

The plot is the full array at tt with the checkerboard (run C16, pattern_full, pat = 0), drawn by
`benches/plot_waves.py`. Q0 to Q3 are offset by 1.4 V each. The drawn array is below, at the corner
of the dummy ring (doc/array_layout.md).

![Corner of the drawn array: dummy ring, memory cells, wordlines on Metal3 and bitlines on Metal2](doc/plots/array_layout.png)

Other figures of run C16, at their worst corner:

| Figure | Value | Where | Tag |
|---|---|---|---|
| Retention over idle power, lowest | 2.99 % | ss_cold, 27 C | schematic |
| VDDL current in retention (always-on controller and HC) | 112 nA | ff_hot, 85 C | schematic |
| HA, HP, HC and Q-stage current from VDD and VDDL in retention | 9.6, 4.0, 4.0 and 10.1 nA | ff_hot, 85 C | schematic |
| Current into VRET in retention (signed) | +762 nA | ff_hot, 85 C | schematic |
| Current into VRET while awake (signed, the pin sinks) | -0.54 nA | ff_hot, 85 C | schematic |
| Charge returned into VRET on entry | 2.83 pC | ss_cold, 85 C | schematic |
| VRET peak on entry | 553.4 mV | ff_hot, 27 C | schematic |
| VDDP and VDDC drift over the last decade of the 20 ms hold | under 0.003 uV | every corner | schematic |
| VDDA above VDD, peak over the whole run | 34.3 mV (critical section), 22.1 mV (full array), 25.3 mV (retention) | ff_hot; tt; ff_hot, 85 C | schematic |
| Precharge margin, column 15 resolved to PRE_N falling | 1.17 ns (access), 0.50 ns (pattern_crit) | ss_cold; ff_hot | schematic |
| Q hold after the sleep edge, first bit to fall | 0.38 ns (ff_hot) to 0.85 ns (ss_cold) | pattern_crit, every corner | schematic |
| Split at SAE on column 15 in the access bench | 365.6 to 377.7 mV | ss_cold, 85 and -20 C | schematic |
| Lowest level of a write's undriven bitline, column 15 | 790.0 mV (macro_write), 824.1 mV (access) | sf_cold, 5 samples; ss_cold, -20 C | schematic |
| Split at SAE after 1 us of clock high, and its loss over that time | 321.3 mV, 99.2 mV | ff_hot, 85 C | schematic |
| Controller power in the active bench (left out of active power) | 106.2 uW | tt, 1.2 V, 27 C | schematic |
| VDDA at the edge after the wake request | 100.0 % of VDD | ss_cold, -20 C | schematic |
| DRV of a 4 kB instance at its 32768-bit quantile, sigma at its 95 % bound | 216.4 mV, 283.6 mV below 0.50 V | fs_hot | model |
| Model's access time (half period and the strobe to Q of a block run) | 6.37 ns | ss_cold, 1.08 V | model |

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off; only a run that ends in
SIGNOFF PASS is signed off), ngspice 45, Magic, KLayout with its Python module (`$PYTHON_EXE`), Yosys
with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, tclsh with
tcllib, GNU make and python3. The IHP SG13G2 kit must be under `$PDK_ROOT/ihp-sg13g2`. The two make
targets below set up their own Python venv with pytest and matplotlib.

The main job writes a checkerboard into the full array at typical, sends the macro into retention
with the clock stopped, wakes it and reads every bit. It prints the bit errors and writes
`build/main/pattern_full.png`. It takes about 10 minutes on one core:

    make main

The tests:

    make test

`.ci/run` installs what it needs, builds everything, runs the tests and our own layout rule check
(`make rules`), and then `signoff run` on each configuration in `signoff/`. While designing, `signoff
sim signoff/bailrail.toml BENCH --corner CORNER` runs one bench. Note that it applies the row's own
conditions at that corner: `access --corner tt` runs the typical transistors at 1.08 V and at -20 and
85 C, since the read-access row holds those. Longer records are make targets: `make crossings` (block
benches and access at the corner crossings), `make sense-margin` (amplifier offset against the
bitline split), `make drv-fit` and `make drv-sizing` (the DRV fit), `make wire-loads` (extracted wire
capacitance) and `make layout-plot`.

The datasheet for placing the macro is `doc/datasheet.md`: operating conditions, pins, the cycle and
its input timing, sleep and wake, the reset state and power-up order, what the retention rail must
sink, and the DRV error budget.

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

All inputs go through latches that are open while CLK is low. Every bench changes its inputs 0.3 ns
after a rising edge, which is the hold time we give (the latches close about 0.23 ns after the edge at
ss_cold), and presents them 9.7 ns before the next one. A cycle is taken at a rising edge where CE
and READY are both high. At that edge precharge stops and the addressed wordline opens. On a write
it stays open for the high phase while WDEN pulls one bitline of each column low, and the precharge
cell's keeper holds the other one up. On a read the replica wordline (WLR) opens five replica cells on
the replica bitline (RBL) at the same time, and when RBL falls through the detector in the row
decoder every read wordline closes, so each pair keeps a limited split and floats. At the falling edge
the 16 StrongARM amplifiers fire (SAE) together with a replica amplifier (SAER), whose strobe carries
the same load. Once the replica's output (DONE) has turned and the replica wordline has fallen, both
strobes end and precharge restarts. A write fires neither strobe, and its precharge returns once the
row is down. The input latches reopen only once WDEN and the replica wordline are down. Q holds its
value until the next read, so a write leaves it alone. Each Q drives 10 fF in the benches.

An edge that takes SLEEP high enters retention at once: READY falls, CLAMP holds every wordline low,
ISO drives Q low, PON turns HP and HC off and RET starts the handover from HA to HR. The controller's
gated part (bailrail_ctrl, on VDDC) then loses its rail, and the always-on part (bailrail_wake, on
VDDL) holds WLEN, WDEN and PRE_N at 0. VDDP and VDDC are pulled to VSS. The header drivers make the
handover a self-timed break-before-make from the single level RET, so the clock may stop right after
the sleep edge. Q starts to fall 0.38 ns (ff_hot) to 0.85 ns (ss_cold) after a sleep edge
(pattern_crit in run C16, schematic), which is its hold time there. The hold after a reset edge is not
measured. An edge that takes SLEEP low turns HR off and HA,
HP and HC on. The next edge releases CLAMP and ISO and raises READY, and the edge after that takes
the first cycle. Q must be treated as undefined between the release and the first read (the
amplifiers' latches are skewed so that they power up the same way, and in the first cut's full
pattern run every bit read 1 there). Reset leaves the macro in retention, and it wakes through the
same two edges.

Power is taken from a settled transient as the source voltage times the average current at each of
VDD, VDDL and VRET. A pin that sinks current counts as zero. The controller (VDDL) counts in idle and
retention power and is left out of active power. The line drivers of WLEN, PRE_N, WDEN, SAE and SAER
sit on VDDP and VDDA, so active power counts their drive. AL, DL, DLN, RTOG and RTOGN (one or two
gates each) are still driven from the controller.

## Stability and start-up

The macro has no feedback amplifier and no self-biased block, so no loop needs a stability analysis
and no bias point needs a start-up circuit. The StrongARM sense amplifiers are clocked latches that
precharge resets in every cycle, the header drivers and their break-before-make interlock are static
logic gates, and the retention rail is a pin driven from outside. The circuits that do hold state by
positive feedback (the bitcells, the amplifiers' output latches, the controller's latches and flops)
are bistable by design, and what they power up into is set by the reset. The macro's own start-up
from its supplies is the power-up bench (`benches/power_up.sp`), which ramps VDD and VRET in both
orders at ff_hot with RST_N low and checks that every node lands in the reset state (the power-up
rows in the table above).

## Tree

| Folder | Contents |
|---|---|
| `cells/` | one block a file; `array.spice` is written by `array.tcl`, and `crit_section.tcl` writes the critical netlist's array from the extracted one |
| `layout/` | the Magic scripts of the bitcell and the array, our own rule check, the wire-load reader and the layout plot |
| `macro/` | the two tops, written by `tops.tcl` |
| `rtl/`, `flow/` | the controller (gated and always-on parts, and a wrapper for the flow), its synthesis, SPICE writer and OpenROAD flow |
| `model/` | the real-number model, its leakage fit and the DRV fit |
| `benches/` | the ngspice decks, the logic benches, their measurement scripts, and `stimulus.tcl` with the inputs it writes to `stim/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, notes on the model, DRV fit, layout, controller, power-up, sense margin and crossings, wall time and plots |

## Wall time

`doc/walltime.md` tabulates the wall time of every bench and corner of run C16, written by
`doc/walltime.tcl`. The whole CI run took 38.5 minutes on 8 cores, of which 35.7 minutes were
`signoff run` on the macro (32.9 minutes of benches and 2.7 of planted faults) and 14 s on the array.
The simulations sum to 228 minutes of one core. That is within the 45 minutes that we hold CI to,
but over the aim of 30 minutes and 150 core-minutes.

The ten critical pattern runs (11 to 14 minutes each, 119 minutes together) take most of the core
time, and since the sign-off starts its runs in the order of the rows, they start after the
retention, wake and full-array runs and set the end of the run. Every macro program runs at
ngspice's default truncation tolerance, because the looser settings stopped runs of the active and
full-array benches once the replica read was in (doc/failures.md). The full-array pattern runs took
16 minutes each and the active bench 6.5. Run C15, of the design before the replica column's tie
and the power-up deck's ramp, took 46.5 minutes and 276 core-minutes; its full-array runs took 19
to 20 minutes. The two changes between them touch only the replica column and the power-up deck,
so most of the difference is likely the host's speed, which was not measured apart. Run C17, the
`.ci/run` of commit fe44f72 (documents only after C16), gave every figure of the report identical to
C16's and took 39.6 minutes. The budget is listed in `signoff/pending` as not met.
