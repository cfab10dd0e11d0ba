# bailrail datasheet

bailrail is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2, built from sg13_lv transistors. It
runs at 100 MHz from a 1.2 V rail. Between bursts it drops its array onto a separate retention pin
(VRET, 0.55 V) through PMOS headers and switches its periphery off, and it keeps its data there at a
fraction of its idle leakage. A read or write takes one clock cycle, and the macro tells the master
when it can take cycles (READY). The block diagram and the signed-off results are in the README.

The figures below are tagged model, schematic or extracted. The bitcell and the array are simulated
from their extracted layout. The periphery and the controller are simulated from their schematic and
synthesised netlist, so a macro bench tagged extracted has an extracted array and a schematic
periphery. Each figure names its run, and the runs are listed at the end.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDL (active rail) | 1.08 | 1.20 | 1.32 | V |
| VRET (retention pin) | 0.52 | 0.55 | 0.58 | V |
| Ripple on VRET, peak to peak | | | 20 | mV |
| Junction temperature | -20 | | 85 | C |
| CLK frequency | | | 100 | MHz |
| Load on each Q | | | 10 | fF |

Every macro bench drives the pins as a chip would: VDD and VDDL share one 1.2 V source behind 2 ohm,
VRET is its setting behind 50 ohm with 100 pF of decoupling on chip, CLK has 100 ps edges behind 200 ohm, the
other inputs have 200 ps edges behind 1 kohm, and each Q drives 10 fF.

## Pins

| Pin | Direction | Rail | Function |
|---|---|---|---|
| CLK | in | VDDL | clock, rising edge active |
| RST_N | in | VDDL | asynchronous reset, active low, puts the macro into retention |
| CE | in | VDDL | cycle request, held until READY lets it through |
| WE | in | VDDL | 1 writes, 0 reads |
| A[3:0] | in | VDDL | word address |
| D[15:0] | in | VDDL | write data |
| SLEEP | in | VDDL | 1 enters retention, 0 wakes |
| Q[15:0] | out | VDD | read data, held until the next read, low in retention |
| READY | out | VDDL | high while the macro takes cycles |
| VDD | supply | | active rail, headers, their drivers and the Q stage |
| VDDL | supply | | controller rail, tied to VDD in a chip |
| VRET | supply | | retention rail of the array |
| VSS | supply | | ground and substrate |

VDDL has a pin of its own only so that the controller's power can be measured apart. In a chip it is the
same net as VDD.

## Read and write cycle

A cycle is taken at a rising CLK edge where CE and READY are both high. At that edge precharge ends and
the addressed wordline opens. On a write it stays open for the high phase while D is driven onto the
bitlines, and a weak keeper holds the other bitline of each pair near VDDA. On a read the replica
wordline opens five replica cells on the replica bitline (RBL) together with the row, and when RBL
falls through its detector's trip point every read wordline closes, a few hundred picoseconds after
the edge. Each bitline pair then floats with a split of about 320 to 430 mV (column 15 at SAE, run
C16) until the falling edge, where the sense amplifiers fire and Q follows. Q holds its value until
the next read, so a write or an idle cycle leaves it alone.

Because the pair floats while CLK is high, the clock high time of a read is limited by the column's
leakage. The keeper holds the high bitline against it, and the clock_high bench reads row 15 after
the clock was held high for 1 us at ff_hot and fs_hot, 85 C, with column 15 holding the data that
leaks most. It reads right, and the README gives the split left at SAE. We give 1 us as the maximum
clock high time with a read pending, since nothing longer was run. The clock may stop low for any
time.

Every input passes through a latch that is transparent while CLK is low. The latches close shortly
after the rising edge and reopen once the wordline and the write drivers are down in the low phase.
Inputs must therefore be valid before the rising edge and held a short time after it.

| Parameter | Value | Condition | Source |
|---|---|---|---|
| Clock period | 10 ns min | | specification |
| CLK high and low time | 5 ns each | | all macro benches |
| CLK high time with a read pending | 1 us max | ff_hot and fs_hot, 85 C, worst column data | clock_high bench, figure in the README |
| Input setup to CLK rising (CE, WE, A, D, SLEEP) | 8.0 ns min | inputs valid by 2.0 ns after the previous rising edge | flow run F1 (logic) |
| Input hold after CLK rising | 0.3 ns min | | all macro benches |
| CLK rising to Q valid on a read | 8 ns max | ss, 1.08 V, -20 and 85 C | specification, measured figure in the README |
| Q hold after a later write or idle cycle | until the next read | | pattern benches |
| Q hold after a sleep edge | 0.37 ns min | ff_hot; 0.82 ns at ss_cold | run C12 (schematic) |

The latches close when their enable falls, which a scratch run (L1) puts 0.23 ns after CLK crosses half
rail at ss_cold. In the same run an input that starts to change 0.18 ns after that crossing is no longer
taken, and one that starts at 0.16 ns still is. Every macro bench changes its inputs 0.3 ns after the
edge, which is the hold time we give. The setup time comes from the controller's timing in run F1,
which constrains the inputs to arrive 0.3 to 2.0 ns after a rising edge and ends with 0.67 ns of setup
slack at the slow Liberty corner. The transistor benches present A and D 9.7 ns and SLEEP 9.0 ns
before the edge, and a shorter setup has not been simulated at transistor level.

Read access is measured from CLK at half rail to the last Q bit within 10 % of its rail. The
specification holds it to 8 ns at the slow corner and 1.08 V, and the README gives the figure of the
latest sign-off run.

A sleep or reset edge drives Q low through the isolation gate. The critical pattern bench reads row
15 into the sleep edge, so Q holds eight ones there, and measures from CLK at half rail until the
eight bits together have lost a tenth of VDD (q_hold_sleep_ns). That is no later than the first bit
falls by a tenth. In run C12 (schematic, every corner and both patterns) Q started to fall 0.37 ns
(ff_hot) to 0.82 ns (ss_cold) after that edge, so a master that samples Q at the sleep edge still
sees the last read word. The hold after a reset edge was not measured.

## Sense margin

Half of the smallest split at SAE covers six sigma of the amplifier's untrimmed offset with its mean,
the kickback when the amplifier fires on the floating pair, and six times its rms noise. Their sum is
largest at ff_hot, 120.1 mV, so the macro holds the smallest split at SAE to at least 241 mV at every
corner (doc/sense_margin.md gives each term by corner, runs H2-3 to H2-5, schematic).

| Term at ff_hot | Value | Source |
|---|---|---|
| Offset, mean plus six sigma of 40 samples | 89.3 mV | sense_offset bench, run H2-3 |
| Kickback, split lost from SAE to the decision | 20.0 mV | sense_kickback bench, run H2-4 |
| Noise, rms (six times in the sum) | 1.79 mV | sense_noise bench, run H2-5, an estimate |

The noise is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a
transient, so we ran .noise on the amplifier held at the operating point it passes through just after
SAE rises (SAE high, inputs at the read's common mode, outputs held at VDDP) and integrated the
input-referred noise up to 1/(2T), where T is the amplifier's integration time from a transient. The
bitlines' kT/C noise is left out.

## Sleep and wake

SLEEP goes through the same latches as the other inputs and is taken at a rising edge. READY falls as
soon as the latch passes SLEEP=1 in the low phase, so the edge that takes SLEEP=1 never takes a cycle,
even with CE high. At that edge the wordlines are clamped low, Q is driven low, the periphery rail is
switched off and the headers hand the array from VDD over to VRET. The handover is self-timed
(break-before-make) inside the headers, so the clock may stop at either level right after the sleep
edge.

Waking needs the clock for three edges. The example below has SLEEP falling 1 ns after edge 0 and CE
held high with a read request.

| Edge | What happens | READY after the edge |
|---|---|---|
| 0 | still asleep | 0 |
| 1 | takes SLEEP=0, the headers connect the array and the periphery to VDD | 0 |
| 2 | clamps and Q isolation release | 1 |
| 3 | the first cycle is taken (here the read) | 1 |

From the SLEEP pin to valid Q on that first read, the specification allows 50 ns at the slow corner.
Two edges and a read give about 9 + 20 + 7 ns, and the README gives the measured figure. If SLEEP rises
again before edge 2, the macro returns to retention at the next edge.

Between edge 2 and the first read Q is undefined. The amplifiers' output latches are skewed so that
they power up the same way every time, and in the first cut's pattern runs (run S1) every bit read 1
there, but a design must not rely on that value.

## Reset and power-up

RST_N low puts the macro into retention at once, without a clock edge: READY falls, the wordlines are
clamped, Q is driven low, the periphery rail is switched off and the array is moved onto VRET. The
macro stays in retention after RST_N rises, until a rising edge takes SLEEP=0, and then wakes through
edges 1 to 3 as above. The contents of the array after power-up are undefined. The controller's
logic bench resets the macro in every state of the sequence and checks this state, and its reset test
shows no unknown output after reset (run B1, logic).

The headers' n-wells are tied to VDD, which the design expects to be the highest rail. VRET present
while VDD is still off would forward-bias the source junction of the retention header (HR) into its
well and could feed VDD from VRET. The macro must therefore be powered up in this order:

1. Hold RST_N low.
2. Ramp VDD and VDDL together (one supply in a chip).
3. Apply VRET once VDD is within its operating range.
4. Release RST_N. The clock may run, with SLEEP high to stay in retention.

At power-down VRET is removed before VDD.

The power-up bench (`benches/power_up.sp`, rows power_up_state, power_up_vret_charge, power_up_well
and power_up_sink) simulates both supply orders at ff_hot on the critical netlist, with five mismatch
samples each, and RST_N released at 34 us with the clock stopped. Run I15 (schematic periphery,
extracted critical section) gives:

| Figure | VRET first | VDD first (the order above) |
|---|---|---|
| Nodes out of the reset state | 0 | 0 |
| Charge returned into VRET | 0 | 0.015 pC |
| Peak forward current into HR's well | 42.4 nA | 0 |
| Largest settled current sunk by a pin | about 28 uA (VDD, fed from VRET) | 15 pA |

With VRET first, about 28 uA flows from VRET through HR and HA into the unpowered VDD until VDD
passes about 0.45 V (power-up notes, doc/power_up.md). That is why the order above puts VDD first.
Power-down was not simulated, and the rule for it follows from the same path.

The macro contains no feedback amplifier and no self-biased block. The sense amplifiers are clocked
latches reset by precharge in every cycle, the header drivers are static logic and VRET comes from
outside, so there is no loop whose stability must be shown and no bias that needs a start-up circuit.
The power-up bench above is the macro's own start-up from its supplies.

## Retention rail

VRET is the array's supply in retention and comes from outside the macro, which has no regulator of
its own. It must source the array's leakage, and it must also take charge back, because the macro pushes current into it at two times:

- On entry the array rail falls from VDD to VRET, and the charge it holds above VRET flows through the
  retention header into the pin.
- While awake, the retention header leaks from the array rail at VDD into VRET.

Run R2 gives these figures, worst over ss_cold, ff_hot, sf_cold and fs_hot at 27 and 85 C with VRET
at 0.55 V (extracted). Currents are signed into the pin.

| Figure | Worst | Where |
|---|---|---|
| Charge returned into VRET on entry | 2.51 pC | ss_cold, 27 C |
| VRET peak on entry, from a 50 ohm source that sinks | 553.4 mV | ff_hot, 27 C |
| Current into VRET while awake (the pin sinks) | -0.54 nA | ff_hot, 85 C |
| Current into VRET in retention | 0.53 nA to 764 nA | ss_cold, 27 C to ff_hot, 85 C |

The entry charge is more than twice the 1.12 pC of run R1 (schematic). VDDA has since gained 2 pF of
decoupling, and 2 pF over the 0.65 V drop is 1.3 pC, which accounts for most of the difference. The
sf_cold, 27 C point of run R2 stopped on the first wake after reset and gave no figure; the bench has
since been mended (see doc/failures.md), and that point's figures are in the README's run.

The benches feed VRET from its setting behind 50 ohm with 100 pF on chip, and that source sinks freely,
so VRET rose by only 3.4 mV on entry. A supply that can only source leaves the returned charge on the
decoupling instead. One entry then lifts 100 pF by 25 mV, and the awake leakage keeps pushing it up.
A rise does not endanger the data, but it takes VRET out of its range when it is set near 0.58 V and
raises the retention power. The VRET supply, or a load beside it, must therefore sink:

- at least 0.54 nA at all times, the awake leakage above;
- on average, 2.5 pC for every entry, less what the array draws in retention at that corner.

For example, with one entry every 10 us the average sink is about 250 nA. At ss_cold, 27 C the array
draws only 0.53 nA in retention, so almost all of that must be sunk.

## Power

Active, idle and retention power, and the ratio of retention to idle power, are given in the README's
results table with the run that signed them off. Power is V times I at each supply pin, taken from a
settled transient. The controller's own power is counted in idle and retention power and left out of
active power.

One write and the read that follows, at tt, 1.2 V and 27 C, cost the following by rail and by block
(run I11, `make power-breakdown` at commit 7d92eaf, schematic periphery on the extracted array). The
method and the earlier designs are in doc/power.md.

| Block | Rail | Write (uW) | Read (uW) |
|---|---|---:|---:|
| Precharge, equaliser and keeper (bitlines and RBL) | VDDA | 82.4 | 27.2 |
| Cells | VDDA | 8.4 | -0.5 |
| PRE_N driver | VDDA | 10.1 | 9.7 |
| WDEN driver | VDDA | 12.7 | 0.0 |
| Row decoder, detector and wordline drivers | VDDP | 25.5 | 29.4 |
| Sense amplifiers (16) | VDDP | 5.3 | 66.1 |
| Replica amplifier | VDDP | 0.1 | 4.3 |
| SAE and SAER drivers and loads | VDDP | 0.0 | 17.4 |
| Q stages | VDD | 0.0 | 13.5 |
| Headers' own drivers | VDD | 0.3 | -5.2 |
| Macro, controller left out | VDD, VRET | 144.8 | 162.0 |
| Controller | VDDL | 91.6 | 131.5 |

| Rail | Write (uA) | Read (uA) |
|---|---:|---:|
| VDD | 120.7 | 135.0 |
| VDDA (from HA) | 94.7 | 30.4 |
| VDDP (from HP) | 25.8 | 97.7 |
| VDDL | 76.4 | 109.5 |
| VDDC (from HC) | 62.5 | 101.9 |

The write drivers draw nothing from a supply. They return 60.0 uA to VSS in the write, the driven
bitlines' full swing, which the precharge restores afterwards. A negative figure is charge that a
block's decoupling gave back over that one cycle.

## DRV error budget

A cell keeps its data only while its rail stays above its data-retention voltage (DRV). Near the DRV
the hold static noise margin grows linearly with the rail, SNM = k(V - DRV) with k = 2/(3 + n), as in
Section 2.3 of H. Qin et al., "Standby supply voltage minimization for deep sub-micron SRAM"
(Microelectronics Journal, 2005). The budget below starts from the DRV of a matched cell, adds 3 sigma
of local mismatch, the step from 27 to 85 C and 20 mV of ripple, and sets what is left against the
0.52 V low end of the retention pin and the 0.55 V setting.

Each step is taken from the DRV fit (`model/drv.py`, run F3, model) and checked against the drv bench,
which finds the rail at which the smaller hold-SNM lobe of the extracted cell closes (runs D6 to D8,
extracted). The 3-sigma DRV is the mean plus three sigma, of the fit's linear mismatch form and of the
bench's 40 samples. The ripple is taken off the rail in full, as the model's yield projection does.
The paper treats its 20 mV of peak-to-peak ripple as 10 mV, so this is the more cautious reading. k is
taken from the largest slope factor of the cell's inverters, that of the pull-up at 85 C, which gives
the smaller k.

fs_hot is the corner where the cell holds worst (fast NMOS leakage against a slow pull-up), so it
carries the budget. Its k is 2/(3 + 1.515) = 0.443.

| Step at fs_hot | Step (mV) | DRV, fit (mV) | DRV, drv bench (mV) | SNM left at 0.52 V (mV) | SNM left at 0.55 V (mV) |
|---|---|---|---|---|---|
| matched cell, 27 C | 118.9 | 118.9 | 119.5 | 177.7 | 191.0 |
| 3 sigma of mismatch, 27 C | +63.2 | 182.0 | 182.8 | 149.7 | 163.0 |
| 27 to 85 C | +12.0 | 194.0 | 194.0 | 144.4 | 157.7 |
| 20 mV of ripple | +20.0 | 214.0 | 214.0 | 135.5 | 148.8 |

After the last step the rail still sits 306.0 mV above the fitted DRV at 0.52 V and 336.0 mV above
it at 0.55 V.

The same chain at tt, with k = 2/(3 + 1.563) = 0.438:

| Step at tt | Step (mV) | DRV, fit (mV) | DRV, drv bench (mV) | SNM left at 0.52 V (mV) | SNM left at 0.55 V (mV) |
|---|---|---|---|---|---|
| matched cell, 27 C | 51.5 | 51.5 | 58.9 | 205.3 | 218.5 |
| 3 sigma of mismatch, 27 C | +56.9 | 108.5 | 112.3 | 180.4 | 193.5 |
| 27 to 85 C | +14.8 | 123.3 | 126.7 | 173.9 | 187.0 |
| 20 mV of ripple | +20.0 | 143.3 | 146.7 | 165.1 | 178.3 |

Here the rail sits 376.8 mV above the last line at 0.52 V and 406.8 mV at 0.55 V.

The step column and the fit column are tagged model, the bench column extracted, and the SNM columns
model (the linear law applied to the fit's DRV). The bench's DRV row at 85 C gives the same margins to
within 3.5 mV.

The hold-SNM bench measures the extracted cell directly, on a quiet rail at 85 C (run H1, extracted).
Its mean less three sigma of 40 samples lands within 2 mV of the law's figure on the 85 C line, the
last one before ripple:

| Corner, 85 C | Rail | Law, from the fit's DRV (mV) | hold_snm bench, mean - 3 sigma (mV) | Specification |
|---|---|---|---|---|
| fs_hot | 0.52 V | 144.4 | 142.6 | at least 50 mV |
| fs_hot | 0.55 V | 157.7 | 155.8 | |
| fs_hot | 0.45 V | 113.4 | 111.6 | at least 30 mV (stretch) |
| tt | 0.52 V | 173.9 | 174.6 | at least 50 mV |
| tt | 0.45 V | 143.2 | 144.0 | at least 30 mV (stretch) |

The bench also checks k itself. Between 0.45 and 0.52 V its SNM rises by 0.443 mV per mV at fs_hot and
0.437 at tt, against 0.443 and 0.438 from the fitted slope factors.

The specification asks for 50 mV of hold SNM at 0.52 V. With k = 0.443 and the 20 mV of ripple taken
off, that holds while the DRV stays under 387 mV, and the worst 3-sigma DRV at 85 C is 194 mV. Our
plan had set aside 100 mV for the matched cell, 150 mV for mismatch, 20 mV for temperature and 20 mV
for ripple, 290 mV in all. The resized cell needs 214 mV at fs_hot, and it stays within the plan at
every step but the matched cell at this corner (119 against 100 mV).

The 3-sigma DRV at 85 C at every corner, from the fit and from the drv bench:

| Corner | Fit (mV) | drv bench, mean + 3 sigma (mV) | drv bench, worst of 40 (mV) |
|---|---|---|---|
| tt | 123.3 | 126.7 | 116.3 |
| ss_cold | 129.2 | 132.0 | 117.5 |
| ff_hot | 117.4 | 122.7 | 115.5 |
| sf_cold | 131.3 | 129.1 | 121.7 |
| fs_hot | 194.0 | 194.0 | 171.3 |

The fit is tagged model (run F3) and the bench extracted (run D6). The real-number model takes its
per-bit DRV from the same fit, made again at 85 C at every corner inside its own bench, and gives
the DRV of a 4 kB instance from it (see the Retention yield section of the model's description). The budget leaves out noise on the rail faster than the benches' settling,
soft errors and any DRV tail heavier than normal. Section 3.1 of the same paper notes that the critical
charge of a cell held near its DRV is a fraction of a femtocoulomb, so a design exposed to particle
strikes needs more margin or error correction.

## Runs

| Run | Command | Commit | What it gives |
|---|---|---|---|
| D6 | `signoff sim signoff/bailrail.toml drv --corner CORNER -j 2` at every corner (40 samples, 85 C) | 726c079 | DRV statistics at 85 C, extracted |
| D7 | `signoff sim signoff/bailrail.toml drv --corner CORNER --samples 0 --at temp=27,85 -j 2`, tt and fs_hot | de6608c | DRV of the matched cell, extracted |
| D8 | `signoff sim signoff/bailrail.toml drv --corner CORNER --at temp=27 -j 2`, tt and fs_hot | de6608c | DRV statistics at 27 C, extracted |
| F3 | `signoff sim signoff/bailrail.toml drv_fit --corner CORNER --at temp=27,85 -j 2`, every corner | de6608c | slope factors, DRV of the matched cell and 3-sigma DRV, model |
| H1 | `signoff sim signoff/bailrail.toml hold_snm --corner fs_hot -j 2`, the same with `--at vret=0.55`, and at tt with `--at temp=85` | de6608c | hold SNM, extracted |
| R2 | `signoff sim signoff/bailrail.toml retention --corner ss_cold,ff_hot,sf_cold,fs_hot -j 2` | de6608c | charge and current into VRET, extracted array |
| R1 | `signoff sim signoff/bailrail.toml retention` | 9b0652e | entry charge before the VDDA decoupling, schematic |
| L1 | scratch ngspice deck: the gated controller of `make ctrl` at ss, -20 C, on an ideal 1.08 V rail, with A0 falling at 26 delays after CLK | de6608c | input latch closing, schematic, not kept |
| S1 | `signoff run signoff/bailrail.toml` | 3e108f1 | Q before the first read, schematic |
| C12 | `.ci/run` in a fresh clone | 89d3c3f | Q hold after the sleep edge, schematic |
| P1 | `signoff sim signoff/bailrail.toml power_up -j 3` | a5561e4 | power-up in both orders, schematic periphery and extracted cells |
| I15 | `signoff sim signoff/bailrail.toml power_up --corner ff_hot --samples 5 --at order=0,1` | 891a004 | power-up in both orders, schematic periphery on the extracted critical section |
| B1 | `signoff sim signoff/bailrail.toml ctrl_bench --corner tt -j 1` and the same for `ctrl_reset` | 3613cae | reset state, logic |
| F1 | `signoff sim signoff/bailrail.toml ctrl_flow --corner tt -j 1` | 3613cae | input timing of the controller, logic |
| H2-3 | `signoff sim benches/records.toml sense_offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` (40 samples each) | fb720e4 | sense amplifier offset, schematic |
| H2-4 | `signoff sim benches/records.toml sense_kickback --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` | e9bfdc9 | kickback on the extracted column, schematic amplifier |
| H2-5 | `signoff sim benches/records.toml sense_noise --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` | 9d26052 | noise estimate from .noise, schematic |
| I11 | `make power-breakdown` | 7d92eaf | power by rail and block, schematic periphery on the extracted array |

The circuit, the layout and the benches are the same in 726c079 and de6608c. Run S1 predates the
resized cell, the split controller and the extracted array, so its figure of Q before the first read
stands until a bench measures it again.
