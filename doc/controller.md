# Controller

The controller is two modules on two rails. `bailrail_wake` sits on VDDL and is always on. It holds
the sleep latch, the AWAKE, PRIME and header flops, the RET, PON, CLAMP and ISO outputs, and the
isolation gates that hold WLEN, WDEN and PRE_N at 0 while AWAKE is low. `bailrail_ctrl` sits on the
switched rail VDDC. It holds the input latches, the clock gates for WLEN, WDEN, SAE and SAER, the cycle
flops and the precharge logic, and its flops are reset while AWAKE is low. `make ctrl` maps each
module onto sg13g2_stdcell with `flow/ctrl_synth.tcl`, and the macro benches simulate those netlists
at transistor level. `rtl/bailrail_controller.sv` wires the two together exactly as `macro/tops.tcl`
does, for the logic benches and the OpenROAD flow.

## Normal operation

The inputs pass through latches that are open while CLK is low and both WLR and WDEN are low. A
cycle is taken at a rising edge where the latched CE, READY and the latched copy of AWAKE are all
high. WLEN, and WDEN on a write, follow CLK through the high phase. At the falling edge SAER fires the
replica amplifier on every cycle and SAE fires the data amplifiers on reads. PRE_N stays high after
the falling edge until DONE has followed the new RTOG and WLR has fallen, and precharge then runs to
the next rising edge.

## Sleep and wake

Every step of the sequence happens at a rising edge, or at once on RST_N. The table gives the
outputs after each edge, for SLEEP falling 1 ns after edge 0 and CE held high by the master.

| Edge | Latched SLEEP | RET | PON | CLAMP, ISO | READY | PRIME | Cycle taken |
|---|---|---|---|---|---|---|---|
| sleep edge | 1 | 1 | 0 | 1 | 0 (fell in the low phase before) | 0 | no |
| 0 (asleep) | 1 | 1 | 0 | 1 | 0 | 0 | no |
| 1 | 0 | 0 | 1 | 1 | 0 | 0 | no |
| 2 | 0 | 0 | 1 | 0 | 1 | 1 | no, the latched AWAKE is still 0 |
| 3 | 0 | 0 | 1 | 0 | 1 | 0 | yes, the first read |
| RST_N low | any | 1 | 0 | 1 | 0 | 0 | no |

RET and PON come from one flop, so they are complements and move together. The headers turn HA off
and HR on (or back) by themselves from RET, with a break-before-make of their own. PRIME fires the
replica amplifier once in the low phase after edge 2, because its latch lost its state with VDDP,
so DONE is back in step with the reset RTOG before the first cycle. If SLEEP rises again before
edge 2, the wake simply stops where it stands and the next edge goes back to retention.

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
benches simulate, including the WDEN term of the latch enables.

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

The timer infers clock gating checks wherever CLK and a data signal meet in a gate. Only the gates
that make WLEN_RAW, WDEN_RAW, SAE and SAER keep them (`set_disable_inferred_clock_gating` on every
other cell). The others are ruled out by the sequence: AWAKE moves only at edges where no cycle is
taken, so the clocks into the isolation gates are low then, and WLR and DONE are meant to move the
latch enables and PRE_N inside the low phase. Left in, they made a first run of the flow put twelve
delay gates (8 ns at the slow corner) into AWAKE, and setup then failed.

Run F1 is `signoff sim signoff/bailrail.toml ctrl_flow --corner tt -j 1` at commit 3613cae, which
takes about a minute of wall time.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | 0.669 | 1.565 |
| Hold slack (ns) | 0.285 | 0.110 |

The detailed router ended with 0 violations (`route_violations = 0`). The flow added 54 hold buffers.
Most sit on A, D, SLEEP and RST_N, because the tree delays the latch enables by about 1 ns at the slow
corner against the 0.3 ns input hold, and three sit on AWAKE on its way to the `awake_l` latch. The
macro's own netlist has no tree and none of these buffers. The flow was not run
to the GDS, and neither `make lvs` nor the flow's DRC was run.

## Results

| Row | Figure | Value | Run |
|---|---|---|---|
| ctrl_bench | failures | 0 (519 reads compared, 92 writes, 9145 checks) | B1 |
| ctrl_reset | unknown_outputs | 0 over the four runs | B1 |
| ctrl_route | route_violations | 0 | F1 |
| ctrl_setup_slow, ctrl_hold_slow | slack (ns) | 0.669, 0.285 | F1 |
| ctrl_setup_fast, ctrl_hold_fast | slack (ns) | 1.565, 0.110 | F1 |

Run B1 is `signoff sim signoff/bailrail.toml ctrl_bench --corner tt -j 1` and the same for
`ctrl_reset`, at commit 3613cae, about a second each. In the wake case of B1 the first read was taken
29.0 ns after SLEEP fell (logic, with the stand-in's delays). The transistor figure is the wake
bench's `t_wake_ns`.

The planted fault `tests/faults/latch_open_under_wordline.patch` drops WLR from the gated
controller's latch enable. The latches then open at the falling edge while the row is still open,
and the bench reports 552 failures, nearly all of them an address moving under an open wordline
(`tclsh benches/ctrl_logic.tcl ctrl_bench` on a patched copy of commit 3613cae). The faults check of
signoff was not run here, because it starts with a clean run of every bench.

## Known limits

The testbench runs on the RTL only. On the zero-delay netlists of `make ctrl` it fails at the second
wake edge, where AWAKE rises at the same edge that closes the `awake_l` latch. In a zero-delay
simulation the order of the two events decides, and the netlist then takes a cycle one edge early.
In the circuit the flop's clock-to-Q delay comes after the latch has closed, and the flow's hold
check covers that path (run F1 has positive hold slack at both corners, after its tree made it add
delay on AWAKE). In the macro's netlist the margin is the flop's clock-to-Q delay less that of the
NOR gate that closes the latch, so it should stay in mind if either part changes. The transistor wake
bench, which holds CE high through the wake, takes that path.

The model lets a read that a reset cuts short still drive Q after the reset. The bench therefore
compares Q with the model only while the model is awake, and holds it to 0 under ISO.

The flow puts both parts in one power domain, while the macro feeds `bailrail_ctrl` from VDDC. The
slow and fast corners share one extraction at nominal RC.
