# Design failures

Each entry is a failure met while building the macro, with its cause, the fix and the run that showed it.

## Macro benches limited to 20 ps steps

Symptom: 120 ns of the critical pattern bench took 194 s, so one run of the whole bench would have
taken close to 20 minutes.
Cause: ngspice caps its internal step at the print step when no maximum is given, and the decks asked
for `.tran 20p`. Every step also solved about 1,800 PSP devices with reltol at 1e-4.
Fix: the decks print at 1 ns and give the maximum step explicitly (20 ns for the pattern, wake, access
and active benches, 20 us for the retention hold), and reltol is back at the default. The same 120 ns
then took 58 s.
Run: scratch runs of the pattern_crit deck at tt, 120 ns, four settings of step and reltol.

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
