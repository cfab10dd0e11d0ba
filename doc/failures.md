# Design failures

Each entry is a failure met while building the macro, with its cause, the fix and the run that showed it.

## Macro benches limited to 20 ps steps

Symptom: 120 ns of the critical pattern bench took 194 s, so one run of the whole bench would have
taken close to 20 minutes.
Cause: ngspice caps its internal step at the print step when no maximum is given, and the decks asked
for `.tran 20p`. Every step also solved about 1,800 PSP devices with reltol at 1e-4.
Fix: the decks print at 1 ns and give the maximum step explicitly (20 ns for the pattern, wake, access
and active benches, 200 us for the retention hold). The same 120 ns then took 107 s at reltol 1e-4
and 58 s at the default, but the default failed to converge (next entry).
Run: scratch runs of the pattern_crit deck at tt, 120 ns, four settings of step and reltol.

## Model bench array run at 1 ns steps

Symptom: the model bench took about 60 s at each corner in run C2, 54 s of it in the 2 us transient
of the array on the retention rail.
Cause: the deck gave no maximum step, so ngspice held the step at the 1 ns print step through a run
whose currents settle within a few nanoseconds.
Fix: the deck allows 20 ns steps. The array run then took 4.7 s at tt, and the leakage error stayed
at 0.131 % (7.7694 nA from the model against 7.7796 nA from the array).
Run: `signoff sim signoff/bailrail.toml model --corner tt`.

## Timestep too small on the supply node

Symptom: macro runs stopped with "Timestep too small ... trouble with node sup", during the wake (the
wake deck at ss_cold, -20 C, at 36.3 ns, every time) and in the quiet retention hold (8 of the 10
retention runs of the whole sign-off run of commit 37fab90, which used trapezoidal integration).
Cause: two things. Trapezoidal integration rings on the stiff node inside each MIM capacitor (the kit
puts 55 mohm in series with it) once the hold takes long steps. And with the default gmin the header
turn-on did not converge at reltol 1e-3, nor with Gear at 1e-4.
Fix: Gear integration, reltol 1e-4, gmin 1e-15 and itl4 100 for every bench (`[spice] options`).
Run: the wake deck to 60 ns at ss_cold, -20 C, with six solver settings (only those with gmin 1e-15
passed), and the whole sign-off run of commit 37fab90.

With those settings two of ten retention runs still stopped (commit 0565610, sf_cold at 27 C at 25.4 ns
into the wake, ff_hot at 85 C). The SR latches of the 17 amplifiers are symmetric, so they sat exactly
balanced while VDDP ramped up on the wake, and the dummy cells started balanced at the operating point.
The latch now has wider pull-ups on its holdb side, so it powers up the same way every time, and every dummy cell
starts holding a 0. The sf_cold run then went past the wake, where the unchanged deck stopped at
25.4 ns every time, and neither a 100 pF capacitor on the supply nor maxord 2 had helped.

## Latch enable lost its WDEN term

Symptom: the synthesised controller opened its input latches on `!CLK & !WLR` alone.
Cause: `!WDEN` adds nothing to `!CLK` logically (WDEN is only high while CLK is), so ABC dropped it.
Fix: the enable cone is mapped on its own first, with WDEN as a cut, and the synthesis script asserts
that the three-input NOR survives.
Run: `make ctrl`, and tests/test_ctrl_spice.py.

## Wordline pulse at the wake release edge

Symptom: in the controller's Icarus run, with CE held high through a wake, WLEN pulsed for the high
phase of the edge that released CLAMP and ISO, although that cycle was not taken.
Cause: `awake` rises inside that high phase, and WLEN was gated by the combinational READY.
Fix: `awake` is latched with the inputs, and a cycle needs the latched copy.
Run: the controller's Icarus sequence (reset, wake with CE high, write, read, sleep, wake).

## Early precharge on the first read after a wake

Symptom: PRE_N fell as soon as WLR fell on the first read after a wake or a reset, before the replica
amplifier had answered.
Cause: the replica's SR latch loses its state while VDDP is off, so DONE can already equal the new
toggle value.
Fix: the replica fires once on the low phase after the wake's second edge, so that DONE matches the
toggle before any cycle is taken.
Run: the controller's Icarus sequence.

## False lobes in the SNM measurement

Symptom: a scratch cell with a narrowed pull-down that had lost one state still gave +4.7 and +3.1 mV
of hold SNM, and its DRV never crossed zero.
Cause: the largest signed difference over the whole sweep picks up the region beyond each stable
point, where the difference takes the opposite lobe's sign by up to the read disturb.
Fix: benches/snm.py splits the two curves at the metastable point and takes one lobe on each side.
Run: scratch hold sweeps of the narrowed cell at 27 C, and tests/test_snm.py.

## Sense amplifier sized for too small a split

Symptom: an amplifier sized for 50 mV at 6 sigma (input pair 12/0.15 um) drew 108 fC from VDDP per
read, about 1.8 pC for 17 amplifiers, and VDDP sagged to 0.54 V under a read burst.
Cause: the 50 mV target was far below the split the array gives, since the wordline is open for the
whole high phase and the bitline falls by hundreds of mV before SAE.
Fix: the amplifier is sized for 6 sigma under about 100 mV (input pair 3/0.4 um). The split at SAE
was measured later by benches/sae_split.sp on column 15 (1113 to 1131 mV at ff_hot and ss_cold),
against a 3-sigma offset of 41 to 49 mV (doc/sense_margin.md).
Run: tests/cases/blocks/senseamp_tb.sp at tt, and 40-sample offset runs of the amplifier at four
corners (scratch); then `make sense-margin` at commit 2a754f8.

## Stale Q after a wake

Symptom: the first wake bench reported a wake time of 177 ns.
Cause: once ISO falls, a cycle before the first read, Q shows whatever the amplifiers' latches held
when VDDP came back. The measure took the last time Q matched the expected word, which came from a
later read of another row.
Fix: the wake time is taken from the first time after the read's edge that every Q bit is within 10 %
of its rail. Since then the latches are also skewed (see the timestep entry above), so they power up
the same way every time, but Q is still not defined before the first read (in the full pattern run at
tt every bit read 1 there).
Run: the whole sign-off run of commit 37fab90, wake at ss_cold.

## Retention ratio over 35 %

Symptom: retention power came to 41.8 % of idle power at ff_hot, 85 C, against the 35 % limit. With
the 20 ms hold the worst corner is sf_cold at 85 C with 47.6 %, and five of the nine corners that ran
are over.
Cause: the controller stays at 1.2 V in retention. At sf_cold, 85 C it leaks 0.21 uW there, 78 % of the
retention power. Without VDDL the worst ratio is 22.9 % (fs_hot, 85 C).
Fix: the controller is split. The sleep latch, the AWAKE, PRIME and header flops and the isolation of
WLEN, WDEN and PRE_N (15 cells) stay on VDDL. The other 59 cells sit on VDDC behind a long-channel
header (HC) that is switched with HP, and their flops are reset while AWAKE is low. The worst ratio
is now 20.8 % (fs_hot, 85 C), with 17 nA left on VDDL there.
Run: the whole sign-off run of commit 37fab90 (ff_hot, 85 C), and `signoff sim signoff/bailrail.toml
retention` at commit 9b0652e (every corner and temperature). After the fix, `signoff sim
signoff/bailrail.toml retention` at commit 04f47b3, every corner and temperature.

## Retention run at ff_hot, 85 C stops

Symptom: the retention bench at ff_hot, 85 C stops with "Timestep too small ... node sup" at 355.6 ns,
just after the falling clock edge before the sleep edge, in every run since commit 0565610.
Cause: not found. The latch skew that cured the wake stops did not help here.
Fix: none aimed at it. Since the controller split and the rail discharge of commit 04f47b3 the run
completes (19.96 %), so we keep the case in the retention row and watch it.
Run: `signoff sim signoff/bailrail.toml retention` at commit 9b0652e, and again at commit 04f47b3.

## Looser solver tolerances stop runs at the supply switches

Symptom: with `trtol=21` three runs of the whole sign-off stopped with "Timestep too small ... node
sup" on the first wake after reset: pattern_crit at fs_hot with the inverse pattern (26.8 ns), the
fifth mismatch sample of macro_write at sf_cold (24.5 ns) and, at `trtol=14`, retention at fs_hot,
27 C (26.1 ns). Earlier, `trtol=21` had stopped retention at sf_cold, 27 C (23.9 to 25.9 ns, with or
without KLU). Looser settings stop the critical pattern bench too. At `trtol=30` it stops at 3284 ns at
ss_cold with the inverse pattern, on the wake after retention. Trapezoidal integration with
`trtol=21` stops at 302 ns at ss_cold, just after the sleep edge. A reltol of 1e-3 (with trtol 7 or
2) or 5e-4 (trtol 4) stops the first wake at 24 to 27 ns. Even at the default trtol, a critical
program two cycles shorter (one read-and-write pair and the closing cycle left out) stopped at
ff_hot with the inverse pattern at 3265.6 ns, on the wake after retention.
Cause: not found. In the run at fs_hot the 23 input latches of the gated controller open together as
VDDC comes up (their shared enable, one nor3_1 cell, falls from 0.86 to 0.42 V in 0.4 ns), and the
solver took 0.37 ns steps into that edge before it stopped. Every other stop is at a supply switch
too.
Fix: only the benches whose every run completed at `trtol=21` set it (pattern_full, active and
wake). pattern_crit, access with macro_write, and retention keep ngspice's default of 7. The
critical program keeps the length of run C2, whose runs all completed. pattern_full,
active and wake ran through at 21 at all their corners in run C3. At 21 the critical pattern bench
had also run through at ss_cold with both patterns, at sf_cold with the checkerboard and at ff_hot
with the inverse, with 0 bit errors, the precharge margin within 6 to 23 ps of run C2 and VDDA above
VDD within 0.04 mV, 1.46 to 1.66 times faster. The full array at tt gave 0 errors and VDDA above VDD
22.84 mV against 22.90 mV in C2, 1.5 times faster.
Run: the sign-off runs C3 (.ci/run of commit a07f52d) and C4 (commit 2a6566a), and ngspice on the
decks of run C2 (commit 61ac319) with the option line added.

## Looser tolerance between the rail switches

Symptom: with trtol 70 between the rail switches and ngspice's default of 7 through reset, sleep and
wake, pattern_crit ran about twice as fast (370 s at tt with the checkerboard, against 696 s for the
deck of run C2 beside it) and passed at tt, and at ss_cold, ff_hot and fs_hot with the inverse
pattern. At sf_cold with the checkerboard it stopped with "Timestep too small ... node sup" at
256.3 ns, in the read of row 9, inside a loose stretch. The full array stopped 0.13 ns after going
back to trtol 21 at 208 ns, 2 ns before the sleep edge. With the switch at 204 ns its run with the
inverse pattern stopped instead at 3223 ns, on the wake after retention, at the trtol of 21 that the
bench had always passed there. A reltol of 1e-3 in the loose stretches stopped pattern_crit at tt at
225.9 ns.
Cause: not found. As with the stops in the entry above, any change in the step history moves them,
so a setting can only be judged on the runs that use it.
Fix: only the full array and the active bench relax between the switches. Both run only at tt, so
each of their sign-off runs was made here first. The full array goes back to its own trtol
in the middle of the retention hold, where nothing moves, so its sleep edge runs at the loose
setting. Both patterns passed with 0 errors in 570 s each, VDDA above VDD at 22.80 mV against
22.84 mV before. Active power came out at 190.4 uW against 189.8 uW in run C5. pattern_crit keeps
the decks of run C2. In run C7 the full-array runs took 773 and 755 s and the active run 296 s, on a
host on which the unchanged critical runs took 15 % longer than in C5 (945, 917 and 409 s there).
In runs C8 and C9 they took 667, 673 and 275 s, and 621, 606 and 271 s.
Run: ngspice on the decks written by `signoff sim signoff/bailrail.toml pattern_crit` (tt, ss_cold,
ff_hot, fs_hot, sf_cold) and `pattern_full --corner tt --at pat=0,1` with the switch back at 208, 204
and 1210 ns, then `signoff sim` of pattern_full and active at tt on the committed decks, and runs C7
to C9 (.ci/run of commits 41ceb68, b2b76e6 and 9a1291e).

## Sense amplifier testbench VDDP held up at the hot crossings

Symptom: at ff and sf, 85 C, the sense amplifier testbench's VDDP stayed at 0.11 to 0.25 V after its
header switched off, so its check failed before it reached the Q-stage current.
Cause: the testbench let VDDP float down through 10 Mohm, and its own header (a 10 um PMOS at
minimum length) leaks more than that at the fast hot corners. The macro pulls VDDP to VSS in
retention.
Fix: the testbench has the headers block's clamp device on VDDP, driven with its header's gate. VDDP
then stays below 0.3 mV at every crossing, and the Q-stage current is checked at each of them
(doc/crossings.md).
Run: `BLOCK_CROSSING=... pytest -k senseamp tests/test_blocks.py` at the eleven crossings, at commit
2a754f8 and again at commit c6903e7.

## A power measure overflows at the operating point

Symptom: the retention run at fs_hot, 27 C printed "Error: -2.58393e+148, -5.63655e+198 out of range for
\*" in the behavioural source that ngspice makes for `par('v(sup)*i(vidd)')`, so the run was voided
although every measure came out.
Cause: during the operating point's gmin stepping the node voltage and the ammeter current both take
absurd values, and their product overflows.
Fix: the retention and active benches average the pin current alone and multiply by the source voltage.
The 2 ohm drop this leaves out is under 0.2 % of the power.
Run: `signoff sim signoff/bailrail.toml retention` at commit 04f47b3, fs_hot, 27 C.

## Dummy cells lose their state on the extracted array

Symptom: once the full macro ran on the extracted array, the retention bench at tt, 27 C stopped with
".ic syntax error" on the dummy ring's nodes, and without those lines it stopped with "Timestep too
small ... node sup" at 25.9 ns, as VDDA came up on the first wake.
Cause: the extraction names a net after the schematic only where LVS can match it uniquely. The 68
dummy cells are interchangeable, so their storage nodes came out as net_9_41_53_655 and the like, and
the benches could no longer start them holding a 0. Balanced, they sat metastable while VDDA ramped.
Fix: layout/array.tcl labels both storage nodes of every cell with the schematic's name (x3_5_q,
xdb_0_qb), so the names hold even when a drawn fault breaks LVS.
Run: `signoff sim signoff/bailrail.toml retention --corner tt --at temp=27` on the work that became
commit 2943e5a, before and after the dummies' labels (10.43 % after, no stop).

## DONE undefined after a wake

Symptom: after the strobes were made to end on the replica's answer, the controller bench reported 93
failures, PRE_N unknown from the first cycle after each wake.
Cause: SAER was gated by the replica's answer on the priming cycle too, but after VDDP returns DONE has
no defined value, so neither the strobe nor precharge could resolve. The transistors hide this, because
the skewed latch powers up the same way every time.
Fix: the priming strobe runs for the whole low phase, as before, and only the strobes of taken cycles
end on the replica's answer.
Run: `tclsh benches/ctrl_logic.tcl ctrl_bench` at commit 9944e7d and after the change.

## A drawn fault crashed the model bench

Symptom: with the planted fault that ties the dummy rows' wordlines to VDDA, the model bench stopped
with "Timestep too small ... node vdda" instead of reporting a leakage error.
Cause: the fault breaks LVS, so the extraction named no storage node after the schematic and every
initial condition of the array was ignored (a warning only). The array started balanced.
Fix: the same labels as above. The fault now gives a leakage error of 99.985 % at tt (52.9 uA against
the model's 7.8 nA), which the model_leakage row catches.
Run: `signoff sim signoff/bailrail.toml model --corner tt` on a patched copy of commit 9944e7d (dummy
labels only) and of commit 15b5167 (every cell labelled).

## Cells stuck balanced at power-up

Symptom: the first power-up runs ended with VDDA 140 mV below VRET and 4.3 uA flowing from VRET,
although the headers had reached the reset state (ff_hot, both supply orders).
Cause: the 31 real cells power up from 0 V with identical devices and no noise, so each sits at its
metastable point with both pull-ups and pull-downs conducting.
Fix: the power-up rows draw the kit's mismatch (five fixed seeds), as every real cell has its own.
VDDA then ends 1.2 to 1.3 mV from VRET and VRET carries 62 to 69 nA.
Run: `signoff sim signoff/bailrail.toml power_up --corner ff_hot --at order=0,1` without mismatch on
the draft of the deck, then the rows with their samples at commit 91e6b37.

## Timestep too small with par() in the measures

Symptom: the sae_split deck stopped with "Timestep too small ... trouble with node sup" at 26.2 ns at
ss_cold, -20 C, while the access deck, with the same netlist and stimulus, ran through.
Cause: `find par(...) when ...` makes ngspice add a helper source and node for each expression, and the
two that took the bitline difference were the only change to the circuit. One run each way, so the
cause is likely rather than shown.
Fix: the deck measures BL15 and BLB15 on their own and takes the difference in a `param` measure.
It then ran at ss_cold and ff_hot.
Run: `signoff sim CONFIG sae_split --corner ss_cold,ff_hot` on the draft with par() and
on the deck of commit c1fe765.

## Hold sample of Q taken across the sleep edge

Symptom: with the critical program reading row 15 into the sleep edge, pattern_crit at tt, pat = 0
reported 8 bit errors, all of kind hold, and no pre or wake error.
Cause: the stimulus takes a second sample of Q at the end of the cycle after every read, expecting
the word to hold. After a sleep edge ISO pulls Q low by design, so the eight ones of row 15 read 0.
Fix: no hold sample is taken across a sleep or reset edge. The bench measures Q's hold time after
the sleep edge instead (q_hold_sleep_ns, 0.513 ns in that run).
Run: `signoff sim signoff/bailrail.toml pattern_crit --corner tt --at pat=0` at commit b5cb3af.

## Full macro in retention did not finish for the model's reference

Symptom: two scratch runs of the whole macro held in retention at tt, one from `.ic` and one with
`uic`, were stopped after 15 minutes with no result. A third, with `.nodeset`, settled with every cell
at 0.195 V and drew 1.5 uA through HR.
Cause: likely that the cell states are not held through the full macro's operating point. The cause
was not pinned down.
Fix: the model bench simulates the macro without its two controller instances, whose outputs are held
at their retention levels (neither controller draws from VRET). It takes 20 to 40 s a corner.
Run: scratch decks at tt before commit 42a0a7f.

## Model reference with VSS floating

Symptom: current flowed back into VRET (-1.04 nA) and the ground nodes sat at 4.95 mV in the reduced
reference deck.
Cause: the macro body's VSS net was not tied to ground.
Fix: a 0 V source from VSS to ground.
Run: scratch deck at tt before commit 42a0a7f.

## DRV fit stops in the cold

Symptom: `model/drv.py` inside the model bench stopped at ss_cold (-20 C) with "pmos 0.260/0.120 um:
the current departs from an exponential by 10 %".
Cause: the subthreshold window of the fit is not exponential enough at -20 C.
Fix: the model bench runs the fit at 85 C at every corner, where DRV is highest, so the cold corners
take the hot DRV.
Run: `signoff sim signoff/bailrail.toml model --corner ss_cold,ff_hot -j 2` at commit 42a0a7f.

## Model access measure found no edge

Symptom: `t_q_rise ... rise=2 failed` in the model bench's access block run at tt.
Cause: Q powered up high, so the first strobe made no transition.
Fix: the measures start after the second and third strobes.
Run: `signoff sim signoff/bailrail.toml model --corner tt` on the working tree before commit 42a0a7f.

## Controller flow stopped in clock tree synthesis

Symptom: ctrl_flow at commit 9517136 failed at 4_1_cts with STA-2204 "get_property is not an object".
Cause: the SDC's clock-tracing helper looked at the net before the clock tree's buffers instead of
after them, and asked for the name of an empty result.
Fix: the helper traces through the buffers and checks the net at the end of the chain (d770339).
Run: ctrl_flow at d770339 met every row.

## Loop breaking dropped clock-gating checks

Symptom: the checks of the WLEN_RAW and WDEN_RAW gates were missing from the flow's report, and
READY into the cycle gate was untimed on the simulated netlists.
Cause: OpenSTA breaks the loops through the latch enables where it chooses, and the routed and the
plain netlist break differently.
Fix: dynamic loop breaking and a data check of our own on the WLEN_RAW gate (bd40649, e039108). READY
into that gate then showed -4.73 ns. It is a false path by the wake sequence and is excepted by name.
Run: `signoff sim signoff/bailrail.toml ctrl_sta` and ctrl_flow at those commits.

## OpenROAD crashed or hung on the timing report

Symptom: ctrl_flow at a203a79 failed with a segfault in openroad while reporting a gated-clock path.
Rerunning the report on the same design with two threads crashed about one time in three, and one run
hung for over 10 minutes at full load.
Cause: OpenROAD 26Q2 with dynamic loop breaking on two threads.
Fix: the report and the repair after the clock tree run on one thread (8869af7).
Run: 15 of 15 report runs and two flow runs clean at 8869af7.

## Headers fault left the model bench without an operating point

Symptom: in run C11 the fault discharge_on_vdda (the VDDP discharge device wired to VDDA) was not
caught. Its model run at ss_cold stopped with "Dynamic gmin stepping failed", so model_leakage gave no
value there instead of failing. The other four corners failed the row (79 to 99.96 % error).
Cause: with VDDA drained in retention, gmin stepping, true gmin stepping and source stepping all failed
at ss_cold, and the bench refuses a run that falls back on a transient operating point, as it must. The
same deck started with `uic` gave 745 nA, but `uic` left the clean design unsettled after 2 us (675
then 648 nA at ss_cold), so the bench keeps its operating point.
Fix: the circuit fault is now the VDDC discharge device with its drain on VRET
(controller_discharge_on_vret), which fails the row at all five corners with an operating point at each.
Run: C11 (.ci/run of commit 6a9b9da); the failing deck rerun by hand with `uic` and with more gmin and
source steps; run H2-4 on a patched copy of 6a9b9da.

## Wake bench stopped at trtol 21 with the new controller

Symptom: in run C11 the wake bench at ss_cold, -20 C stopped with "Timestep too small ... trouble with
node sup" at 46.3 ns, on the wake, so wake_time and wake_pattern gave no value there. The same deck had
run through at this setting since run C3.
Cause: the deck takes three times ngspice's default truncation tolerance, which the first wakes of the
other macro benches already could not take. Run H1-8, the critical section with the earlier
controller, ran through at it, so the likely trigger is the controller's new falling-edge AWAKE flop,
which moves the wake's edges.
Fix: the wake bench runs at ngspice's default trtol, as pattern_crit, access and retention do. It then
gives 35.53 ns and no bit wrong at ss_cold, -20 C, in 8.3 minutes instead of about 4.
Run: `signoff sim signoff/bailrail.toml wake --corner ss_cold --at temp=-20` at commit 6a9b9da, as it
stands and with trtol 7.

## Tests beside the sign-off rewrote the layout it read

Symptom: with `make test` started in the background beside `signoff run`, the array configuration
failed within a minute. DRC, LVS and extraction each reported "build/layout/array.gds is not a
readable layout: Unexpected end-of-file".
Cause: `make test` depends on `all`, whose phony `layout` step draws the array again, so Magic was
rewriting array.gds while signoff read it.
Fix: none kept. CI runs the tests before the sign-off again, as it did (both commits reverted).
Run: .ci/run of commit 418adb9, stopped after the array configuration failed.

## Replica read closed too late with four replica cells

Symptom: the split at SAE on column 15 was 629 to 631 mV, with WL15 open 0.55 to 0.58 ns at half
rail, at tt, 1.08 V and 85 C.
Cause: the loop from the wordline's rise through four replica cells to RBL's trip, the detector, the
WLEN buffer, the row's NAND3 and its driver took about 550 ps, while a cell pulls its bitline down at
about 1 V/ns.
Fix: more replica cells, a detector that trips high in RBL's fall (RBL pull-down 0.6 um against
5 um pull-ups), the WLEN buffer at 6/3 um and the row's NAND3 WLEN PMOS at 2 um with a 1.2 um driver
NMOS. Eight cells gave 196 to 277 mV over the corners (runs H1-11 to H1-15), and five are used now
(next entries).
Run: the access bench and scratch decks on the working tree of run H1, on top of 6a56dfd.

## Model bench held WLR through a voltage source

Symptom: the model bench at tt stopped with "Timestep too small; initial timepoint: trouble with node
vhold_wlr#branch".
Cause: the deck holds every controller net with a 0 V source, and WLR now reaches the replica cells'
gates in the extracted array. Under KLU a source on that net stops the first time point.
Fix: nets that reach the array are held through 1 kohm. The model then ran in 82 s at tt with a
leakage error of 0.039 % (run H1-18).
Run: `signoff sim signoff/bailrail.toml model --corner tt` at a4708ca.

## Sense budget missed at a 150 mV split

Symptom: six sigma of the offset and its mean, the kickback and six times the rms noise came to 105
to 120 mV at the five corners, against the 60 mV that half of a 150 mV split leaves after 15 mV for
leakage.
Cause: the offset is shared between the input pair and the cross-coupled NMOS, and on an 18 fF
floating bitline the pair's area trades offset for kickback about one for one. Every plain sizing we
tried landed at 115 to 160 mV.
Fix: the split was raised instead. Five replica cells put the smallest split at SAE above twice the
worst sum (241 mV), which the read_split row holds at every corner.
Run: runs H2-3 to H2-5 (doc/sense_margin.md), then the access bench with eight, six and five replica
cells at ff_hot and sf_cold (runs I5 to I7).

## Kickback bench split collapsed before SAE

Symptom: in the kickback bench the split fell from 150 to 62 mV before SAE.
Cause: the critical section's kept cells sat at a metastable operating point and flipped about
0.6 ns in, coupling into the floating pair.
Fix: `.ic` sets every kept cell to a checkerboard.
Run: sense_kickback at tt, on the working tree before fb720e4.

## Offset bench on the critical section

Symptom: 160 s per sample, and a 28.5 mV offset with mismatch off.
Cause: the same metastable cells, and 772 devices in the section.
Fix: the offset bench takes the extracted column as a lumped 18.2 fF (run H2-1), and only the kickback
bench keeps the critical section.
Run: `signoff sim benches/records.toml sense_offset --corner tt --samples 0` on a working tree.

## Noise total about 4 % low

Symptom: the known-resistor test of the noise bench read about 4 % low.
Cause: ngspice's integrated noise stops at the last sweep point below the stop frequency.
Fix: the bench integrates the spectrum out to 1/(2T) itself (9d26052).
Run: tests/test_sense_offset.py on the noise bench.

## Timestep too small on the supply node after the resizes

Symptom: several macro runs stopped at about 26 ns, on the wake out of reset, with "Timestep too
small ... trouble with node sup". The access bench at ss_cold and -20 C did so with the new amplifier
and a 1.4/0.7 um strobe last stage, and with a 0.30/0.13 um keeper. A scratch probe of the same
program stopped there with 0.15/0.13 and 0.15/0.26 um keepers and ran through without one. The active
bench at tt stopped there with the row decoder's close path back at its old sizes (run I8).
Cause: not found. The stop falls in the low phase after the first wake edge, while VDDP and VDDC charge
through their headers, so any change in the load on those rails moves it.
Fix: the strobe's last stage stays at 2/1 um, and each design sent to CI was run through the wake of
the benches named in its runs. The keeper at 0.60 um ran through access, clock_high, active, wake and
pattern_crit (runs I2 and I9).
Run: access at fb720e4 and variants (run H2-6), H3-5 and its probes at e557aa5, active at run I8.

## Power breakdown decks would not run

Symptom: the metered copy of the top ran out of memory under KLU ("KLU mode cannot create a new
element ... for .ic"), then failed its operating point and did not finish in 20 minutes.
Cause: the stimulus's `.ic` on VDDP and VDDC landed on hub nodes that only 0 V sources touched, which
have no diagonal entry under KLU, and KLU runs chains of zero-volt sources several times slower.
Fix: the headers stay on the rails they feed, every supply pin gets a 1 Pohm tie to VSS, and the deck
runs the sparse solver (84 s for 45 ns of the access program, against more than 210 s unfinished).
Run: H3-2 and its scratch probes at 8c6dc81.

## Column leakage turned a held read round

Symptom: with the clock held high for 1 us after a read of row 15, column 15 holding 0 in every other
row, the split at ff_hot fell from 234 mV at the wordline's close to -76 mV at SAE, and Q15 read
wrong. At fs_hot it fell from 253 to 149 mV.
Cause: the 15 other cells' access devices leak the high bitline down once the replica has closed the
wordline, and nothing held it.
Fix: a cross-coupled keeper in the precharge cell, widened from 0.15 to 0.60 um. At 0.60 um the split
at ff_hot after 1 us is 122 mV and the read is right (run I2). A 1.0 um keeper kept less (106 mV),
because the low line's keeper also conducts once the high line has drooped (run I3).
Run: `signoff sim signoff/bailrail.toml clock_high --corner ff_hot,fs_hot` at 5ef771c (run I1).

## Strobe fired into precharge at reset

Symptom: once writes stopped firing the replica, ctrl_bench reported "sense amplifiers fired during
precharge" at a reset in the low phase of a read.
Cause: a reset drops DONE at once through ISO, before the gated controller's flops clear, so the
strobe enable saw DONE against a stale toggle for a moment. The bench had not met that parity before.
Fix: both strobe enables take AWAKE.
Run: `signoff sim signoff/bailrail.toml ctrl_bench` on the working tree that became d8c833f.

## Row decoder back at its old sizes

Symptom: with the WLEN buffer at 3/1.5 um and the rows' NAND3 and driver back at their sizes before
the replica, the split at SAE came to 410 mV at sf_cold and 542 mV at ff_hot with six replica cells,
and the active bench stopped at 26 ns (entry above).
Cause: the slower close path lets the bitlines run on for longer at every corner.
Fix: none kept. The decoder keeps the faster close path, which costs about 12 uW of active power
(doc/power.md).
Run: access at sf_cold and ff_hot and active at tt on a scratch tree (run I8).

## Relaxed tolerance stops after the replica read

Symptom: with five replica cells the active bench at tt stopped at 117 ns, in its measured window at
ten times ngspice's default trtol, and pattern_full at tt with pat 0 stopped at 3248 ns, on the wake
at three times it, both with "Timestep too small ... trouble with node sup" (run I9). The same
benches had run through with eight replica cells and the earlier amplifier.
Cause: not found beyond the tolerance. Both runs went through at the default where they were rerun.
Fix: every macro program now runs at ngspice's default trtol, and the stimulus no longer switches it.
The active bench then gave 156.7 uW at tt (run I9).
Run: `signoff sim signoff/bailrail.toml active --corner tt` and `pattern_full --corner tt` at 2ed8846.

## Wake stops on the supply node in run C14

Symptom: in run C14 (.ci/run of commit cca92ea) the wake bench at ss_cold, -20 C stopped at 45.9 ns
and pattern_crit at tt with the inverse pattern at 3283 ns, both on a wake and both with "Timestep too
small ... trouble with node sup", at ngspice's default trtol. The wake run stopped at the same point
again on its own (run I13).
Cause: not found. The stop moves with any change to what the wake's inrush charges: with a 0.15 um
keeper it came at 46.2 ns, with a weak precharge on the amplifier's dl and dr at 45.9 ns, and a
0.30 um precharge there let the run through but broke the operating point of the offset bench.
Fix: the benches' 1.2 V source gets 1 nF of board decoupling at the pins, outside the ammeters. The
wake run at ss_cold, -20 C then went through, with and without the weak precharge (run I13). The
amplifier stays as sized in doc/sense_margin.md. C14 was stopped there.
Run: `signoff sim signoff/bailrail.toml wake --corner ss_cold --at temp=-20` at 4f9a4bf and variants
(run I13).

## Balanced cells at power-up in run C15

Symptom: in run C15 (.ci/run of commit ec424c2) power_up_state missed 2 nodes in samples 2 and 3 of
the VDD-first order: VDDA sat 18 mV off VRET against the 10 mV allowed, with 0.89 uA drawn from VRET
against 0.30 uA in the other samples. The clock_high run at fs_hot stopped with "Timestep too small
... trouble with node sup" at 56 ns, so its three rows gave no value there. Every row of the
specification was met.
Cause: a dummy cell of the replica column (xdl_9) powered up balanced, both nodes at 0.26 V on a
0.57 V VDDA, and stayed there, drawing crowbar current through HR (a scratch copy of the power-up deck
that wrote every node at the end, run I14). Since this change the critical section keeps that column
as devices, where before its cells were lumped.
Fix: every cell of the replica column now has QB tied to VDDA like the replica cells, so it holds 0
on RBL's side (LVS, DRC and the layout fault pass, make rules 0 violations, run I14). clock_high then
ran through at ff_hot and fs_hot (rows met) and the model row gave 7.51 % at ss_cold. Open: power_up
at ff_hot still misses 2 nodes in sample 4 of both orders, where data cell x15_13 powers up balanced
(0.256 and 0.254 V) in the same way. Time points every 0.1 ns over 100 ns once both rails were up
changed nothing, and with a 1 ns maximum step no run finished within the bench's 10 minutes. The CI
of commit 98df9f9 failed on it (next note).
Run: I14, `signoff sim signoff/bailrail.toml power_up --corner ff_hot`, `clock_high --corner
ff_hot,fs_hot` and `model --corner ss_cold` on the working tree that became the commit after ec424c2.

## Data cell held balanced by the integrator at power-up

Symptom: the .ci/run of commit 98df9f9 ended in SIGNOFF FAIL on power_up_state alone: 2 nodes at
ff_hot, sample 4 of the VRET-first order (VDDA 17.5 mV off VRET against 10 mV, at 34 and 36 us). The
VDD-first order of the same sample missed in the same way in a scratch run.
Cause: data cell x15_13 of sample 4 was already balanced, at 0.134 and 0.133 V, with VDDA at 0.286 V
on VRET alone, and stayed at 0.256 and 0.254 V once both rails were up, drawing about 0.58 uA through
HR. The cells pick their state on VRET's ramp. That ramp was one straight piece, so the steps grew to
the deck's 100 ns maximum, and with steps that long the implicit integrator can hold a cell on its
unstable midpoint. That this was the cause is shown only by the fix: nothing in the circuit changed.
Samples 1 to 3 resolved on their own.
Fix: the deck draws VRET's ramp as 50 straight pieces of 100 ns, and ngspice takes short steps after
each corner. Sample 4 then powers up like the others (q 11 uV, qb 0.574 V), power_up_state gives 0 in
all ten runs, each of which took 27 to 37 s, and in run C16 (.ci/run of commit 891a004, SIGNOFF
PASS). The circuit is unchanged.
Run: I15, scratch copies of benches/power_up.sp that measure x15_13's nodes, with VRET's ramp in one
piece, 50 or 250 pieces, and in 250 pieces with VDD's ramp in 500, `signoff sim` at ff_hot, samples
1 to 4 of both orders; then `signoff sim signoff/bailrail.toml power_up --corner ff_hot --samples 5
--at order=0,1` on the deck with 50 pieces.
