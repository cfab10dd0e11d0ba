# Controller

The controller is two modules on two rails. `bailrail_wake` sits on VDDL and is always on. It holds
the sleep latch, the AWAKE, PRIME and header flops, the RET, PON, CLAMP and ISO outputs, and the
isolation gates that hold WLEN, WDEN and PRE_N at 0 while AWAKE is low. `bailrail_ctrl` sits on the
switched rail VDDC. It holds the input latches, the clock gates for WLEN, WDEN, SAE and SAER, the cycle
flops, a falling-edge copy of AWAKE and the precharge logic, and its flops are reset while AWAKE is
low. `make ctrl` maps each
module onto sg13g2_stdcell with `flow/ctrl_synth.tcl`, and the macro benches simulate those netlists
at transistor level. `rtl/bailrail_controller.sv` wires the two together exactly as `macro/tops.tcl`
does, for the logic benches and the OpenROAD flow.

## Normal operation

The inputs pass through latches that are open while CLK is low and both WLR and WDEN are low. A
cycle is taken at a rising edge where the latched CE and READY are high and AWAKE was high at the
falling edge before (`awake_fall`, a flop on the falling edge that AWAKE resets). WLEN, and WDEN on a write, follow CLK through the high phase. At the falling edge of a read SAE fires the
data amplifiers and SAER the replica amplifier, and PRE_N stays high until DONE has followed the new
RTOG and WLR has fallen. A write fires neither strobe and leaves RTOG alone, so its PRE_N falls as
soon as WLR has fallen. Precharge then runs to the next rising edge. Both strobe enables also take
AWAKE, because a reset pulls DONE low through ISO before the flops clear, and a strobe could
otherwise pulse into the precharge.

## Sleep and wake

Every step of the sequence happens at a rising edge, or at once on RST_N. The table gives the
outputs after each edge, for SLEEP falling 1 ns after edge 0 and CE held high by the master.

| Edge | Latched SLEEP | RET | PON | CLAMP, ISO | READY | PRIME | Cycle taken |
|---|---|---|---|---|---|---|---|
| sleep edge | 1 | 1 | 0 | 1 | 0 (fell in the low phase before) | 0 | no |
| 0 (asleep) | 1 | 1 | 0 | 1 | 0 | 0 | no |
| 1 | 0 | 0 | 1 | 1 | 0 | 0 | no |
| 2 | 0 | 0 | 1 | 0 | 1 | 1 | no, `awake_fall` is still 0 |
| 3 | 0 | 0 | 1 | 0 | 1 | 0 | yes, the first read |
| RST_N low | any | 1 | 0 | 1 | 0 | 0 | no |

RET and PON come from one flop, so they are complements and move together. The headers turn HA off
and HR on (or back) by themselves from RET, with a break-before-make of their own. PRIME fires the
replica amplifier once in the low phase after edge 2, because its latch lost its state with VDDP,
so DONE is back in step with the reset RTOG before the first cycle. If SLEEP rises again before
edge 2, the wake simply stops where it stands and the next edge goes back to retention.

AWAKE rises just after edge 2, inside the high phase, so the cycle gate must not see it before the
falling edge. An earlier design took it through the input latches, which close at that same edge
through a NOR gate. The hold margin there was the flop's clock-to-Q delay less the NOR gate's
delay, and it depended on the order of events. `awake_fall` takes AWAKE half a cycle later, at the
falling edge, and AWAKE clears it at once when it falls.

## Logic testbench

`benches/ctrl_bench.sv` drives `bailrail_controller` (RTL) with the real-number model of the macro
(`model/bailrail_model.sv`) running beside it on the same pins as the reference. A stand-in for the
array and periphery (`benches/ctrl_periphery.sv`) answers the controller. It opens the addressed row
0.3 ns after WLEN (WLR follows the same way), writes a row when the wordline and WDEN overlap for at
least 1 ns, latches the row's data 0.6 ns after SAE, and sets DONE to RTOG 0.6 ns after SAER. The
clamps hold the wordlines and WLR low, and ISO holds Q and DONE low. VDDP and VDDC come up 2 ns after
PON rises and lose their state 1 ns after it falls. While VDDC is off the bench forces every output
and every latch and flop of `bailrail_ctrl` to X, so the isolation gates are tested against unknown
inputs. The headers are copied as two cross-coupled NAND gates with 0.2 ns gate and sense delays, as
in the headers block, and a header gate that is not surely high counts as on.

Requests change after each rising edge as a master's would: A and D 0.3 ns after it, CE, WE and
SLEEP 1 ns after it. The cases are:

| Case | What is checked |
|---|---|
| Checkerboard | All 16 rows written in consecutive cycles, then each read with the inverse written to the next row in the following cycle, read back, restored and read again |
| Sleep with a read pending | SLEEP and CE high at one edge: no cycle is taken, and the macro is in retention after it. The clock is then stopped high for 1 us |
| Wake (L2) | SLEEP falls 1 ns after an edge with a read held on CE. RET and PON move at the first edge, the clamps, ISO and READY at the second, the read is taken at the third and returns the model's data |
| Clock stopped (L1) | The write, read, sleep and each wake edge of the sequence, each followed by 300 ns with CLK high, then again with CLK low. No output moves during a stop |
| Reset in every state (L1) | A 1.2 ns RST_N pulse at 2.0, 5.3 and 8.0 ns into the cycle, in seven states: asleep, after wake edge 1, after wake edge 2, awake idle, a read, a write, the sleep edge. Retention outputs 0.1 ns into the pulse, then a wake and a read of all rows |
| Reset over edges | RST_N held low for three edges with a read pending |
| SLEEP toggling | SLEEP toggled every cycle for 24 cycles, then every second cycle for 24, with a read held on CE. No cycle is taken, RET follows the latched SLEEP and the data survives |

Throughout the run these hold at every change, 1 ps after it:

- WLEN, WDEN, PRE_N, READY, CLAMP, ISO, RET and PON are never unknown after reset.
- RET and PON are complements, and RET moves only at a rising edge or in reset, never twice within
  1 ns.
- While CLAMP is high, WLEN, WDEN, PRE_N and READY are low and ISO is high.
- The clamps release only after PON has been high for a whole cycle and VDDP is up.
- HA and HR are never possibly on together, and VDDA never floats longer than 2 ns.
- No row opens on an unknown address, during precharge or on bitlines not precharged since the last
  access, and no address moves under an open wordline. No write data moves under the write drivers,
  and DLN is the complement of DL. The amplifiers never fire during precharge, and RTOG and RTOGN are
  complements when SAER fires.
- Half a nanosecond before each edge, the controller took a cycle exactly when the model did, READY
  equals the model's, and Q equals the model's Q (while the model is awake) or 0 (under ISO).

The bench prints `failures = N`, the sum of failed checks and periphery hazards, and
`benches/ctrl_logic.tcl ctrl_bench` passes it on to signoff.

### Reset test

`benches/ctrl_reset.sv` starts with every state unknown, holds RST_N low for two clock cycles with
the clock running, then releases it with SLEEP low and runs ten more half cycles. All 63 output bits
of `bailrail_controller` are sampled a nanosecond before every edge, and `unknown_outputs` counts the
bits that were ever unknown. It runs four times: on the RTL and on the netlists of `make ctrl` (with
the kit's Verilog models), each with SLEEP high and low through reset.

## OpenROAD flow

`flow/ctrl_flow.tcl` runs the stock ORFS flow in `$FLOW_HOME` up to the routed, filled design, then
times it in OpenROAD with `flow/ctrl_report.tcl` and prints `route_violations` and the four slacks.
Both modules go through as one top, `bailrail_controller`. Most paths that matter cross between them
(AWAKE and READY into the clock gates, WLEN_RAW and WDEN_RAW into the isolation gates and back into
the sleep latch), and one run costs half the time of two. The flow starts from the netlists of
`make ctrl` (SYNTH_NETLIST_FILES), so what is placed and timed is the logic that the transistor
benches simulate, including the WDEN term of the latch enables. `flow/ctrl_synth.tcl` maps SAE and
SAER each as one gate of CLK and its enable (`sae_en`, `saer_en`), so that the enable can be checked
at that gate.

| Setting | Value |
|---|---|
| Clock | CLK, 10 ns |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| Corners | slow (slow_1p08V_125C) and fast (fast_1p32V_m40C) |
| Inputs | CE, WE, SLEEP, RST_N, A, D at 0.3 to 2.0 ns after the rising edge. WLR at 0.1 to 1.0 ns after either edge. DONE at 0.3 to 2.0 ns after the falling edge |
| Outputs | AL, DL, DLN, PRE_N, WLEN, WDEN 1.0 ns before the rising edge. READY, CLAMP, ISO, RET, PON 2.0 ns before it. RTOG, RTOGN, SAE, SAER 1.0 ns before the falling edge |
| Loads | 60 fF on WLEN, WDEN, SAE and PRE_N, 10 fF on the other outputs |
| Repair | hold and setup margins of 0.1 ns, repair after the tree in POST_CTS_TCL |
| Clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 |
| Routing | tracks on 0.48 by 0.42 um on Metal1 to Metal5, layer adjustment 0.3, fill without decap cells |
| Parasitics | OpenRCX with the platform's rules, one set for both corners |
| Loops | broken dynamically (`sta::set_dynamic_loop_breaking`) in the report and in the repair after the tree |
| Threads | one for the report and the repair after the tree, since OpenROAD 26Q2 crashes or hangs now and then with two under dynamic loop breaking |

### Clock gating checks

The timer infers a clock gating check wherever a gated clock goes on to a latch or a flop. It
infers none at the gates of SAE and SAER, whose clocks end at ports. The SDC therefore sets a data
check of its own at each gate that takes CLK (through inverters) and one enable, and keeps or
excepts every inferred check by name. The table lists every check that the timer finds on the
netlists of `make ctrl`.

| Gate | Enable | Check | Why |
|---|---|---|---|
| WLEN_RAW | the cycle term (`ce_l`, `awake_fall`, READY from the sleep latch) | data check against CLK, kept | the enable must settle before CLK rises and hold until it falls |
| WLEN_RAW | READY, from the AWAKE flop | false path | READY rises with AWAKE at wake edge 2, but `awake_fall` holds the gate shut then, and READY has fallen before the sleep edge |
| WDEN_RAW | `we_l` against WLEN_RAW | inferred, kept | as for WLEN_RAW |
| SAE, SAER | `act_rd`, `act`, PRIME | data check against CLK, kept | the enable must settle before CLK falls and hold until it rises |
| SAE, SAER | DONE and WLR (`done_ok`) | false path | they end both strobes inside the low phase by design |
| both latch enables | WLR against CLK | inferred, kept | WLR must not move the latch enable while CLK is low |
| isolation gate of WDEN | AWAKE against WDEN_RAW | excepted | AWAKE moves only at edges where no cycle is taken, so WDEN_RAW is low then |

The inferred check at the WLEN_RAW gate is replaced by the data check, because the multicycle
settings that place the data check's edges would move it too. A data check is timed within one
edge of its reference, so the setup is moved on to the edge that opens the gate after the launch
and the hold back to the edge that shuts it. The timer warns that the enables are not endpoints
(STA-1551) when it reads those settings, and applies them all the same.

The netlist has loops: the latch outputs make WDEN_RAW, and WDEN_RAW holds the latch enables.
Broken dynamically, every edge in them is timed (READY into the cycle term among them). The clock
network, and with it the inferred checks, still follows the timer's own static break. On the routed
design of the flow that break falls on WDEN_RAW's gate (from WLEN_RAW), so there the WDEN_RAW gate
has no check and the WDEN input of the latch enables is timed as an enable. On the netlists of
`make ctrl` it falls on the WDEN input of the gated latch enable and on READY into the cycle term.

### Runs H3-1 and I12

Run H3-1 is `signoff sim signoff/bailrail.toml ctrl_flow --corner tt -j 1` at commit 8869af7, which
takes about 45 s of wall time. Run I12 is the same flow, with ctrl_bench, ctrl_reset and ctrl_sta, at
commit d8c833f, where a write stopped firing the strobes and both strobe enables took AWAKE. Tagged:
logic.

| Figure | Slow, H3-1 | Fast, H3-1 | Slow, I12 | Fast, I12 |
|---|---|---|---|---|
| Setup slack (ns) | 0.878 | 1.538 | 0.942 | 1.557 |
| Hold slack (ns) | 0.156 | 0.126 | 0.117 | 0.136 |

The detailed router ended with 0 violations (`route_violations = 0`) in both runs. The rest of this
paragraph is from H3-1, whose reports were read in full, and I12's were not. The flow added 74 port
buffers and 67 hold buffers (64 after the tree, 3 after global routing). A second run at the same
commit gave the same figures. The worst setup path runs from DONE to PRE_N, and the worst hold paths
end at the CE latch (slow) and at the SAE gate's enable (fast). The macro's own netlist has no tree
and none of these buffers. The flow was not run to the GDS, and neither `make lvs` nor the flow's DRC
was run.

## Timing of the simulated netlists

`flow/ctrl_sta.tcl` (bench `ctrl_sta`) times the netlists that the macro benches simulate:
`build/ctrl/bailrail_ctrl.v` and `bailrail_wake.v` from `make ctrl`, wired by
`rtl/bailrail_controller.sv`. It runs `flow/ctrl_report.tcl` in OpenROAD on them, with the flow's
SDC, the same two Liberty corners, the 5 % derate and an ideal clock, and without wires. The report
holds the worst paths of every path group in one section for each check and corner.
`ctrl_figures::path_slacks` reads it and fails on a missing report or section, a section without a
path, an unconstrained path, a path of the wrong type or corner, a path without exactly one slack,
or a slack whose sign does not match MET or VIOLATED. The worst path of each section must agree
with the timer's worst slack to 0.15 ps, and the bench then prints `sim_setup_slack_slow_ns` and
the other three. Its rows (`ctrl_sim_setup_slow` and the rest) require at least 0 ns.

Run H3-2 is `signoff sim signoff/bailrail.toml ctrl_sta` at commit 8869af7, under a second of wall
time, and run I12 the same at d8c833f. Tagged: logic.

| Figure | Slow, H3-2 | Fast, H3-2 | Slow, I12 | Fast, I12 |
|---|---|---|---|---|
| Setup slack (ns) | 1.161 | 1.655 | 1.196 | 1.663 |
| Hold slack (ns) | 0.199 | 0.086 | 0.201 | 0.087 |

In H3-2 the worst setup path again runs from DONE to PRE_N, and the worst hold path is `awake_fall`
into the WLEN_RAW gate, against the falling edge that launches it. The paths of I12 were not read.

## Results

| Row | Figure | Value | Run |
|---|---|---|---|
| ctrl_bench | failures | 0 | H3-2 |
| ctrl_reset | unknown_outputs | 0 over the four runs | H3-2 |
| ctrl_route | route_violations | 0 | H3-1 |
| ctrl_setup_slow, ctrl_hold_slow | slack (ns) | 0.878, 0.156 | H3-1 |
| ctrl_setup_fast, ctrl_hold_fast | slack (ns) | 1.538, 0.126 | H3-1 |
| ctrl_sim_setup_slow, ctrl_sim_hold_slow | slack (ns) | 1.161, 0.199 | H3-2 |
| ctrl_sim_setup_fast, ctrl_sim_hold_fast | slack (ns) | 1.655, 0.086 | H3-2 |

Run H3-2 also takes in `signoff sim signoff/bailrail.toml ctrl_bench` and the same for `ctrl_reset`,
at commit 8869af7, about a second each. Tagged: logic. In the wake case the first read was taken
29.0 ns after SLEEP fell (logic, with the stand-in's delays). The transistor figure is the wake
bench's `t_wake_ns`.

`make ctrl` gives 63 cells for `bailrail_ctrl` (22 latches, 4 flops, one tie cell) and 15 for
`bailrail_wake`, where there were 62 and 15 before `awake_fall` and the strobe gates. Run H3-3 is
`signoff sim signoff/bailrail.toml access --corner tt -j 2` at commit e039108, whose controller
netlists are those of 8869af7. Tagged: schematic.

| Point | t_access_ns | precharge_margin_ns | bit_errors |
|---|---|---|---|
| tt, 1.08 V, -20 C | 6.428 | 0.980 | 0 |
| tt, 1.08 V, 85 C | 6.440 | 0.985 | 0 |

The planted fault `tests/faults/latch_open_under_wordline.patch` drops WLR from the gated
controller's latch enable. The latches then open at the falling edge while the row is still open,
and the bench reports 552 failures, nearly all of them an address moving under an open wordline
(`tclsh benches/ctrl_logic.tcl ctrl_bench` on a patched copy of commit e039108, whose RTL is that
of 8869af7). The faults check of
signoff was not run here, because it starts with a clean run of every bench.

## Known limits

The testbench runs on the RTL only, because it forces and sets the gated controller's state by
name. It was not run on the netlists of `make ctrl`.

The loops through the latch enables leave the clock network to the timer's own loop break, so the
WDEN_RAW gate's check stands on the simulated netlists but not on the flow's routed design (see
Clock gating checks). The latches open only once WDEN has fallen, which the timer does not see, so
a data check of `we_l` against WLEN_RAW fails by about 0.08 ns on paper and is not set.

The model lets a read that a reset cuts short still drive Q after the reset. The bench therefore
compares Q with the model only while the model is awake, and holds it to 0 under ISO.

The flow puts both parts in one power domain, while the macro feeds `bailrail_ctrl` from VDDC. The
slow and fast corners share one extraction at nominal RC.
