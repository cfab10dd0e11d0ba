Design review
=============

The plan was worked through twice before any circuit existed, with only the specification and the
plan at hand, by taking concrete cases through it step by step. The first pass gave the findings O1 to
B5, the second the cases R1 to R4. The first cut was then reviewed from its runs, which gave the
cases G1 to Q1 and changed the architecture (the controller is now split across two rails). A review
of the claims of runs C9 and C10 gave E1 to E9. The read whose wordline a replica bitline closes is
a change of architecture, and its review gave T1 to T3, with T4 to T8 from its own runs. Each row
gives the failing case, its severity, what the design does about it, and the bench or run that covers
it now. Figures named here come from the runs listed in the README's results table.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Coverage and status
   * - O1
     - high
     - Row r written, then row r+1 in the next cycle. The wordline opens while the address is still
       changing and row r is overwritten.
     - Inputs are taken by latches that are transparent while CLK is low, and WLEN and WDEN are
       gated by the latched request, so the decode settles before the rising edge.
     - pattern_full and pattern_crit write all 16 rows in consecutive cycles with alternating data,
       and change A and D 0.3 ns after each rising edge. Covered now at every corner of the pattern
       rows.
   * - O2
     - high
     - Write row 0, then read row 1. A late WDEN leaves the bitlines low as row 1 opens.
     - As O1.
     - pattern_crit reads rows 0 and 1, each followed by a write of the opposite word into the next
       row, at every corner, and the active bench checks its reads (bit_errors). Covered now.
   * - O3
     - medium
     - ss_cold read with the precharge delay shortened by synthesis. The equaliser shorts the bitlines
       before the amplifier has resolved.
     - Precharge starts on DONE from a replica amplifier that fires on every taken cycle, with the
       replica wordline, so the margin tracks the corner.
     - access prints precharge_margin_ns (column 15 resolved to PRE_N falling) at ss_cold, both
       temperature ends, and pattern_crit prints it at every corner (0.52 ns at ff_hot in run C2).
       See also P1 below.
   * - L1
     - high
     - fs_hot, SLEEP taken and the clock stopped. HA is off and HR waits for an edge, so VDDA floats.
     - The HA to HR handover is a self-timed break-before-make in the header drivers, started by the
       one level RET. Reset leaves the controller in retention through the same handover.
     - The pattern benches stop the clock right after the sleep edge and hold for 3 us. The
       ctrl_bench row stops the clock after every edge of the sequence, resets in every state,
       toggles SLEEP every cycle and fails if HA and HR could be on together. Covered now.
   * - L2
     - high
     - ss_cold, SLEEP falls just after an edge and the master waits for READY. The read lands at the
       fourth edge, 56.6 ns after the request.
     - The handover completes within a cycle. READY and CE are a ready/valid handshake, and READY is
       combinational from the latched SLEEP, so the first read is taken at the third edge after the
       SLEEP pin falls.
     - wake changes SLEEP 1 ns after the preceding edge, holds CE high, and measures t_wake_ns from
       the SLEEP pin at ss_cold, both temperature ends. ctrl_bench checks that the read is taken at
       exactly the third edge. Covered now.
   * - L3
     - medium
     - Retention with VDDL at 1.08 V and VDD at 1.32 V, and power-up with VRET present.
     - The header gates are driven by inverters on VDD inside the headers block. VDD and VDDL are
       one supply in a chip (separate pins only to measure). RST_N low holds the macro in retention,
       and VDD must be up before VRET is applied.
     - power_up ramps the supplies in both orders at ff_hot with RST_N low and holds the reset state,
       the charge into VRET, HR's well current and the settled pin sink of the VDD-first order
       (Power-up notes, Results). With VRET first, 28 uA flows from VRET into VDD until VDD rises, so that
       order is excluded by the power-up rule. Covered now.
   * - L4
     - medium
     - Entry at ff_hot returns charge into VRET, and HR leaks into VRET while awake. A source-only
       regulator lets VRET drift up.
     - VRET has 100 pF on chip behind its 50 ohm in every bench.
     - retention prints q_return_pc, vret_peak_mv and i_vret_awake_na at every corner and both
       temperatures. Covered now.
   * - B1
     - high
     - Retention at sf, 85 C. The headers and the Q stage leak near 45 % of idle.
     - Long-channel headers, HP sized for average current with VDDP on MIM decoupling, a stacked
       output NOR whose top device is the ISO device.
     - retention prints i_ha_na, i_hp_na, i_q_na, i_vdd_na and the signed i_vret_na at every corner
       and both temperatures. Covered now.
   * - B2
     - high
     - Retention read within a few hundred cycles of entry, while VDDP still floats down.
     - The retention bench holds 20 ms with the clock stopped. VDDP did not settle in that time at
       ss_cold, 27 C, so VDDP and the gated controller's rail VDDC are now pulled to VSS in
       retention by small long-channel NMOS devices on RET.
     - retention prints vddp_mv, vddc_mv and their drift over the last decade of the hold, at every
       corner and both temperatures. Covered now.
   * - B3
     - high
     - The locked rows need the full array at every corner. No run was timed.
     - The critical netlist reduces 225 cells to their loads. The controller is 69 cells.
     - The wall-time table in doc/walltime.md, from one whole CI run. Covered now.
   * - B4
     - medium
     - read_snm at fs_hot or ff_hot, 1.08 V, 85 C, with the sampling error of a sigma from 40
       samples.
     - Cell ratio sized for 60 mV plus 3 sigma and corner loss.
     - read_snm at all five corners with 40 samples. `make drv-sizing` sweeps the cell in the DRV
       model (doc/drv_fit.md).
   * - B5
     - medium
     - write_margin at sf_cold, 1.08 V. A doubled pull-up fails outright.
     - The pull-up is capped by the 3-sigma write margin at sf_cold.
     - write_margin at all five corners with 40 samples. The pull-up was taken to 0.30 um (110.0 mV)
       and back to 0.26 um (127.6 mV, 124.2 mV extracted in run C2), see doc/drv_fit.md.

Cases of the second review
--------------------------

All four cases held for the plan as it stood. The design now handles each of them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Coverage and status
   * - R1
     - high
     - Write row 3, then present row 4 and inverted D while CLK is high. The latches reopen at the
       falling edge while WDEN and the wordline are still up, so the new data drives row 3 or row 4
       opens onto bitlines at write levels.
     - The input latches open on !CLK, !WLR and !WDEN together, so they stay closed until the write
       drivers and the replica wordline have fallen. Synthesis keeps the WDEN term (see
       doc/failures.md).
     - The pattern benches change A and D 0.3 ns after each rising edge, so every write is followed by
       a change of address and data during CLK high. Covered by pattern_full and pattern_crit.
   * - R2
     - high
     - The controller stays at 1.2 V in retention. Leaving VDDL out of both sides of the ratio hides
       its leakage.
     - VDDL counts in both idle and retention power, and is left out of active power only.
     - retention prints ratio_pct with VDDL and ratio_without_vddl_pct for comparison. The case
       held: the worst ratio was 47.6 % with VDDL and 22.9 % without (run R1). The controller is now
       power-gated (G1 below) and the worst ratio is 20.7 % in run C2.
   * - R3
     - high
     - Firing every amplifier on every cycle, as precharge needs DONE after writes too, overwrites Q
       during a write.
     - The replica has its own strobe (SAER) on every taken cycle, and the 16 data amplifiers fire
       only on reads.
     - pattern_crit and access sample Q at the end of the write that follows a read (hold_errors,
       part of bit_errors), each bit both ways over the two patterns. Covered now.
   * - R4
     - medium
     - The retention bench ran at the corner's supply, so idle power was taken at 1.32 V or 1.08 V.
     - The retention bench holds its own supply at 1.2 V at every corner, for idle and retention alike.
     - retention, every corner, both temperatures. Covered now.

Review of the first cut
-----------------------

These cases came from the first cut's own runs, taken through the plan again. G1 to G3 review the
split controller, which is a change of architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Coverage and status
   * - G1
     - high
     - Retention at sf_cold, 85 C. The controller's 69 cells stay at 1.2 V on VDDL and are 78 % of
       retention power, so the ratio is 47.6 %.
     - The controller is split. bailrail_wake (15 cells: the sleep latch, the AWAKE, PRIME and header
       flops, RET, PON, CLAMP and ISO, and the isolation gates) stays on VDDL. bailrail_ctrl (59
       cells) sits on VDDC behind HC, a 16 um long-channel PMOS switched with HP. VDDP and VDDC are
       pulled to VSS in retention.
     - retention prints ratio_pct with i_vddl_na, i_hc_na, vddc_mv and vddc_drift_mv at every
       corner and both temperatures; the headers block test checks that VDDC is within 2 % of VDD
       10 ns after PON. The row is met (worst figure in the README).
   * - G2
     - high
     - VDDC is off while its outputs float. WDEN or WLEN drifting up would open a write driver or a
       wordline on the held array, and a floating PRE_N would leave the bitlines floating.
     - WLEN, WDEN and PRE_N pass through AND gates with AWAKE on VDDL, and the PRE_N and WDEN line
       drivers sit on VDDA, so they hold their lines low in retention. AL, DL, DLN, SAE, SAER, RTOG
       and RTOGN reach only blocks on VDDP, which is off with VDDC, or the write drivers' lower
       devices, which WDEN cuts, so they are not isolated.
     - ctrl_bench checks the held levels in every sequence state; retention, wake and the pattern
       benches run the transistors through entry and wake.
   * - G3
     - medium
     - The gated flops power up in a random state at the first wake edge, and DONE has no defined
       value after VDDP returns, so the first cycle could start with a stale toggle or precharge held
       off.
     - The gated flops are reset while AWAKE is low. PRIME fires the replica for the whole low phase
       after the release, so DONE matches the reset toggle before the first cycle.
     - wake at ss_cold, both temperature ends, and pattern_crit at every corner; ctrl_bench resets in
       every state.
   * - W1
     - high
     - Write after a read at ss_cold. VDDP fell to 0.893 V as the 17 amplifiers restored at the rising
       edge while the wordline driver drew from the same rail, so WL15 sat near 0.90 V as the cell
       flipped. The write-margin bench drives the wordline from an ideal 1.08 V and does not see it.
     - The strobes now end once the replica has answered, with precharge, in the low phase, so the
       restore is over before the next rising edge.
     - The macro_write row runs the access program (row 15 read, then written, both ways) on the
       critical netlist with 5 mismatch samples at sf_cold, and pattern_crit runs at every corner.
   * - P1
     - medium
     - The precharge margin was 0.22 ns at ss_cold. The replica resolved before SAE reached half rail,
       as SAER came from two small cells driving one amplifier and SAE from an and2_1 driving 16.
     - SAE and SAER get equal strobe drivers on VDDP, and SAER carries 15 copies of an amplifier's
       SAE load and a copy of the SAE line. PRE_N and WDEN get drivers on VDDA, and WLEN a buffer in
       the row decoder.
     - access prints precharge_margin_ns at ss_cold, both temperature ends, and pattern_crit prints it
       on the read of row 15 at every corner, ff_hot included.
   * - A1
     - medium
     - Active power left out the controller's drive of about 0.5 pF of periphery lines from VDDL,
       estimated at 40 to 45 uW.
     - The line drivers of P1 draw that drive from VDDA and VDDP, so active power counts it. AL, DL,
       DLN, RTOG and RTOGN, one or two gates each, are still driven by the controller.
     - active prints p_active_uw and, for comparison, the controller's p_ctrl_uw.
   * - O2
     - high
     - The pattern benches only wrote row r + 1 after reading row r, so a write followed by a read of
       a row holding the opposite word was never run.
     - The pattern programs add W(8) then R(9). In the checkerboard row 9 holds the opposite word of
       row 8.
     - pattern_crit at every corner (ss_cold and ff_hot among them). pattern_full leaves these
       access sequences to it and runs the pattern alone, to save time.
   * - V1
     - medium
     - VDDA rose above VDD at the sleep edge right after a read (+286 to +323 mV, 1.64 V at ff_hot)
       and at the first untaken edge after a read (+84 to +161 mV), on the critical netlist.
     - The amplifiers' restore kicks the bitlines up through the input pairs, about 60 fC into VDDA
       through precharge, and HA's gate couples into VDDA as HA turns off. VDDA had only the array's
       capacitance. It now has 2 pF of MIM decoupling in the headers block, and the restore happens
       in the low phase with HA firmly on.
     - retention, pattern_crit and pattern_full print vdda_over_vdd_mv, the peak of VDDA over VDD
       through the whole run.
   * - Q1
     - low
     - Q drops 0.33 to 0.75 ns after a sleep or reset edge, which a master sampling Q at that edge
       could miss.
     - None in the circuit. The README gives Q's hold time after those edges, with the input timing
       and loads of the benches.
     - pattern_crit reads row 15 into the sleep edge and prints q_hold_sleep_ns at every corner
       (see E9). The reset edge's hold is not measured.

Review of the claims of runs C9 and C10
---------------------------------------

Every row was met in runs C9 and C10, but a review of those runs and of the code found claims that
were weaker than they read. The cases below were taken through the design again, and each now has a
run or test of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Coverage and status
   * - E1
     - high
     - The critical netlist was one extracted cell repeated 31 times plus capacitors typed into
       cells/loads.tcl. The real cells' wiring was counted twice (BL15 22.4 fF of typed and cell
       load against 14.8 fF of extracted wire) and no coupling between lines was present, so losing
       the Metal2 shield would have gone unseen.
     - ``make all`` extracts the drawn array and ``cells/crit_section.tcl`` writes the critical
       section from it: the kept cells (a list, row 15 and column 15 today) keep their six devices,
       every other cell keeps its two access devices with both storage nodes on VSS, and every
       extracted capacitor stays. The typed array loads are gone.
     - tests/test_crit_section.py on a small extracted-style array; access, pattern_crit, wake,
       power_up and macro_write run on the section at every corner they name, all met in run C12
       (runs H1-1 to H1-10 compare it with the old top, doc/array_layout.md). The critical runs take
       25 to 30 % longer, and CI is over its time (signoff/pending).
   * - E2
     - high
     - The model_leakage row compared the leakage law with itself: the law was fitted at each
       corner's own temperature and at 0.55 V, and the reference was 324 copies of the fitted cell,
       so the error was the fit's misfit at a fit point.
     - The reference is the macro's own current from VRET in retention at 0.55 V. The model's
       terms (the cell law, the column periphery on VDDA, HA and HR) are fitted by block runs at the
       same corner at 0.45, 0.50, 0.60 and 0.65 V, never at 0.55 V. The controllers are left out of
       the reference, with their outputs held at their retention levels, because the full macro did
       not settle in time (doc/failures.md). Neither controller draws from VRET.
     - model at every corner (runs H2-1 and C12, worst 2.13 % at ss_cold); tests/test_model.py.
   * - E3
     - medium
     - The model took its DRV statistics from a table of one commit at 85 C for every corner, its
       access time from a constant of 6.99 ns, and gave the 4 kB yield as a 25-sigma extrapolation.
       Its leakage law was also evaluated at the active rail, outside its fit.
     - The model bench runs the DRV fit at the corner's process (at 85 C, where DRV is highest,
       because the fit does not converge at -20 C) and a block run of the strobe driver and sense
       amplifier for the access time. The 4 kB figure is the DRV at the 32768-bit quantile with
       sigma at its 95 % bound, and its margin to 0.50 V. The law reads invalid outside 0.45 to
       0.65 V and -20 to 85 C.
     - model at every corner (run H2-1: worst 4 kB DRV 216.4 mV, 283.6 mV below 0.50 V, fs_hot);
       tests/test_model.py. The model's access time leaves out the controller's delay to SAE, so
       it reads about 0.4 ns short of the access bench (doc/model.md).
   * - E4
     - medium
     - dummy_rows_on_vdda patches the layout script and also breaks LVS, so it is a layout fault,
       and the macro had one circuit fault where two are asked for.
     - dummy_rows_on_vdda is listed as the layout fault. A second circuit fault is planted in the
       headers, a block that is not drawn: the VDDC discharge device with its drain on VRET
       (controller_discharge_on_vret), which drains the retention pin.
     - signoff runs every fault at every corner. Run H2-4: the macro drew 42 to 64 uA from VRET
       against the model's nanoamperes at all five corners, and model_leakage fails; run H2-3 does
       the same for the layout fault at tt, and both are caught in run C12. A first choice, the VDDP
       discharge device on VDDA, left the ss_cold run without an operating point in run C11 and was
       replaced.
   * - E5
     - high
     - The macro benches simulate the plain synthesised controller, while the flow signs off a
       placed design with a clock tree and hold buffers. The simulated netlist was never timed, and
       the awake_l latch closed on the same edge that moved AWAKE, through the WDEN term.
     - The awake_l latch is replaced by a flop that takes AWAKE at the falling edge and clears with
       AWAKE (awake_fall). The ctrl_sta bench times exactly the netlists that the benches simulate,
       with an ideal clock, at the slow and fast Liberty corners with the 5 % derate, under the
       flow's own SDC and report script.
     - ctrl_sta rows ctrl_sim_setup_slow, ctrl_sim_hold_slow, ctrl_sim_setup_fast and
       ctrl_sim_hold_fast (run H3-2); ctrl_bench and ctrl_reset; tests/test_ctrl_sta.py. The
       -0.07 ns hold was not reproduced here (+0.18 ns with an ideal clock before the change).
   * - E6
     - medium
     - The SDC disabled every inferred clock-gating check but four gates' (the timer's only
       inferred checks, so none was left), while doc/controller.md said the gates kept theirs.
       Without the list the AWAKE to WLEN gate path failed by -4.69 ns.
     - The gates of WLEN_RAW, SAE and SAER get data checks of their enable against CLK. The
       inferred checks at the WDEN_RAW gate and at the latch enables are kept. The isolation gate of
       WDEN, READY into the WLEN_RAW gate, and DONE and WLR into the strobe enables are excepted by
       name, each with its reason in the SDC.
     - ctrl_flow and ctrl_sta (runs H3-1 and H3-2). In the routed design the timer breaks a loop
       at the WDEN_RAW gate and infers no check there, which stays open in signoff/pending.
   * - E7
     - medium
     - layout/rule_check.py passed a 0.5 um Metal1 line 0.20 um from a neighbour whose width steps
       from 0.35 to 0.20 um along a 1.2 um run (the kit's deck reports M1.e), and passed a layout
       with none of the layers it measures.
     - Each wide part is measured against every other shape whole, and a layout with no shape on
       any measured layer stops the check.
     - tests/test_rule_check.py with tests/cases/rules/metal1_step.cif and no_layers.cif; ``make
       rules`` in CI (run A4: the drawn array unchanged, 0 violations).
   * - E8
     - low
     - No document said why the macro has no stability or start-up analysis.
     - The README and the datasheet state that the macro has no feedback amplifier and no
       self-biased block, and name the power-up bench as its start-up from its supplies.
     - power_up rows at ff_hot, both supply orders.
   * - E9
     - low
     - Stale figures: a 3.00 um pitch and 12.84 um2 in the layout notes where the build draws 3.04 um
       and 13.01 um2, the controller's slacks of an older commit, and a Q hold after the sleep edge
       from the first cut.
     - The layout notes take their figures from ``make layout`` (run A4), doc/controller.md from
       runs H3-1 and H3-2, and pattern_crit now reads row 15 into the sleep edge and prints
       q_hold_sleep_ns at every corner, which the README and the datasheet quote.
     - pattern_crit at every corner, both patterns (run C12: 0.37 ns at ff_hot to 0.82 ns at
       ss_cold).


Review of the replica-timed read
--------------------------------

The read wordline now closes when a replica bitline (RBL) crosses its detector's trip point, so each
pair keeps a limited split that floats until SAE. The plan of this change was reviewed by reading
before it was built, which gave T1 to T3 (T2 belongs to the drawn periphery, which comes next). T4 to
T8 came from the runs that built it. Run names are those of doc/failures.md and the README.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Coverage and status
   * - T1
     - high
     - The critical section keeps row 15 and column 15 and lumps every other cell. The replica column
       is neither, so RBL falls slowly or not at all, the wordline stays open for the whole high
       phase, and every corner bench passes on the old full-swing read.
     - cells/crit_section.tcl keeps the whole replica column as devices (its five replica cells and
       13 dummies on RBL), and the critical top carries RBL's precharge cell. The WLR driver and the
       detector sit in the row decoder, which is devices in every top.
     - Rows of our own on pattern_crit at every corner and both patterns: read_split (smallest split
       at SAE on column 15, at least 241 mV) and read_wordline (widest read WL15, at most 4 ns, so a
       wordline that RBL never closes fails it). tests/test_crit_section.py checks that the replica
       column is kept.
   * - T2
     - medium
     - A row strip drawn at a typed pitch drifts against the drawn array by 0.04 um a row and fails
       LVS of the assembled core.
     - Every strip takes its pitch from the drawn bitcell.
     - Open. The periphery is not drawn yet, and the drawn array already takes its pitch from the
       bitcell (3.04 um from ``make layout``).
   * - T3
     - medium
     - ff_hot, column 15 holding 1 in row 15 and 0 in rows 0 to 14, clock held high after a read. The
       high bitline faces 15 leaking access devices once the wordline has closed, and the split turns
       round before the falling edge.
     - A cross-coupled keeper in every precharge cell, 0.60 um wide, gated by the opposite bitline,
       so it only ever sources into the high line. The datasheet gives 1 us as the longest clock high
       time with a read pending that was run.
     - clock_high at ff_hot and fs_hot (row clock_high_read, 0 bits wrong): row 15 read at the
       ordinary clock and again with CLK held high for 1 us. Without the keeper the held read at
       ff_hot was wrong (split -76 mV, run I1), and with it the split after 1 us is in the README.
   * - T4
     - medium
     - A write keeps its rows open only if WDEN reaches the detector before RBL trips. In the runs of
       H1, WDEN arrived 98 ps after WLEN against RBL's half-rail crossing 223 ps after it at ff_hot,
       and 229 against 564 ps at ss_cold.
     - None in this release. Five replica cells pull RBL down more slowly than the eight of those
       runs, which widens the margin. A write flag latched before the edge would remove the race.
     - A write whose rows closed early would leave wrong bits in pattern_crit (every corner) and
       macro_write (sf_cold, 5 mismatch samples). No row measures the margin itself.
   * - T5
     - medium
     - The detector's weak RBL pull-down also slows the rows' rise, so WLR leads WL15 by 160 to
       220 ps and at ff_hot the read wordline is a pulse of about 0.13 ns at half rail. There the
       split is set mostly by gate delay rather than by the cell current.
     - None in this release. A two-stage detector (a skewed inverter on RBL, then a fast gate with
       WLEN) would part the trip point from the rows' drive.
     - read_split and read_wordline at every corner. The split's spread over mismatch was not run.
   * - T6
     - high
     - The amplifier resized for the limited split (doc/sense_margin.md) needs 105 to 120 mV for six
       sigma of its offset, its mean, the kickback and six times its rms noise, so a 150 mV split
       leaves it short at every corner.
     - The split is set to fit the amplifier: five replica cells, and read_split at twice the worst
       sum (241 mV).
     - read_split at every corner. The offset, kickback and noise are record runs (``make
       sense-margin``), not CI.
   * - T7
     - low
     - Once a write no longer fires the replica amplifier, a reset in the low phase of a read can
       meet DONE, pulled low by ISO, against a stale toggle, and the strobe enable pulses while
       precharge is on.
     - Both strobe enables take AWAKE.
     - ctrl_bench resets in every state, in the high phase and in the low phase before and after
       DONE.

   * - T8
     - medium
     - Power-up at ff_hot with VDD first. The critical section now keeps the replica column as
       devices, and one of its dummy cells powered up balanced at mid-rail and stayed there, drawing
       0.58 uA through HR (run C15, 2 of 10 samples).
     - Every cell of the replica column holds 0 on RBL's side, tied as the replica cells are.
       Data cell x15_13 then stayed balanced in sample 4. VRET's ramp was one straight piece, so
       the steps grew to the deck's 100 ns maximum and the simulator held the cell on its unstable
       midpoint. The power-up deck now draws that ramp in 50 pieces of 100 ns, and the cell
       resolves with the circuit unchanged.
     - power_up_state, 0 nodes in all ten runs at ff_hot (run I15, doc/failures.md, and run C16,
       .ci/run of commit 891a004).
