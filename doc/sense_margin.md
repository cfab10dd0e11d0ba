# Sense margin

Each column has a StrongARM amplifier that fires when SAE rises at the falling clock edge. The replica
bitline closes the read wordlines early, so every bitline pair floats until SAE with a limited split,
and the amplifier has to read the smallest of these at every corner. Half of the split at SAE must
cover six sigma of the untrimmed offset (mean included, on the worse side), the kickback, six times
the rms noise and the leakage of the floating pair.

We sized the amplifier for offset, kickback and charge together, and then set the split to fit it.
The largest sum of the first three terms is 120.1 mV, at ff_hot, so the read_split row holds the
smallest split at SAE on column 15 to at least 241 mV at every corner, and five replica cells put it
there. The leakage of the float is in the measured split, which is taken at SAE. pattern_crit reads
a checkerboard, so the clock_high bench reads row 15 again with column 15 holding the data that leaks
most, at ff_hot and fs_hot, and holds that split to the same 241 mV. A clock held high is covered in
the datasheet.

## The amplifier

The StrongARM drives an SR latch through two buffers, and the latch drives Q through a NOR gate on
VDD that ISO holds low in retention. Only the StrongARM was resized. Its strobe driver was made
smaller for the lighter SAE, and senseamp_load still copies the amplifier's SAE pin. A last stage
scaled fully to the new load (1.4 and 0.7 um) stopped the access bench on a timestep too small at
ss_cold and -20 C, so the stage keeps more width than the load needs.

| Device | Before | After |
|---|---|---|
| tail | 2/0.13 | 0.8/0.13 |
| input pair | 3/0.4 | 2/0.25 |
| cross-coupled NMOS | 1.5/0.2 | 2/0.25 |
| cross-coupled PMOS | 1/0.2 | 0.6/0.2 |
| output precharge | 0.5/0.13 | 0.3/0.13 |
| dl and dr precharge | 0.5/0.13 | removed |
| strobe driver, last stage P and N | 3.2 and 1.6 | 2 and 1 |

Sizes are W/L in um. The floating bitline is what sets the pair. As the pair turns on at SAE, its
gate charge and overlap take split from the line, and more area lowers the offset and raises this
kickback by about the same amount. The cross-coupled NMOS pair sits right behind the input pair and
its mismatch reaches the input almost undivided, so it gets the same area. With a narrower tail the
pair runs at less overdrive, which gives it more gain over the latch, and SAE carries less load. The
precharge devices of dl and dr were removed. Both nodes end every decision at VSS and recharge through
the cross-coupled NMOS to a threshold below VDDP, so no state carries from one read to the next, and
the two devices' swing and gates on SAE are saved.

A run with the mismatch of one device pair at a time (run H2-8, 10 samples at ff_hot, schematic) puts
9.2 mV of sigma on the input pair, 9.0 mV on the cross-coupled NMOS and 3.1 mV on the cross-coupled
PMOS.

## Offset

The sense_offset bench holds one amplifier with column 15's load on each bitline, 18.2 fF. That is
the extracted column (wire, 16 access devices and two dummies) as an ac analysis of the critical
section gives it near VDDA (run H2-1, 18.3 fF on BL15 and 18.0 fF on BLB15, extracted). A precharge
cell sits on the pair, switched off, and SAE comes through a two-stage driver. The bitlines are set
through 100 kohm, so they settle at the operating point and float through the decision. Their common
mode is that of a read at the smallest split, with the high line at VDDA and the low line 150 mV
below it. Within one mismatch sample the bench bisects the split over +-150 mV about that common mode
in 13 steps (37 uV) and reads the decision from the StrongARM's outputs 1.9 ns after SAE rises. The
offset is the split at which the decision changes sign, positive when BL must be higher than BLB. A
sample that reads wrong at either end of the span, or leaves the outputs unresolved, stops the run.

Each corner has 40 fixed-seed samples with the kit's mismatch models on (run H2-3, schematic).

| Corner | Mean (mV) | Sigma (mV) | Six sigma and mean, worse side (mV) |
|---|---|---|---|
| tt | 1.4 | 13.4 | 81.8 |
| ss_cold | 1.5 | 12.4 | 75.8 |
| ff_hot | 1.6 | 14.6 | 89.3 |
| sf_cold | 1.4 | 12.5 | 76.5 |
| fs_hot | 1.5 | 13.9 | 85.1 |

Before the resize, the same bench gave a mean of 2.0 mV and a sigma of 17.0 mV at ff_hot, so six
sigma and the mean came to 103.8 mV (run H2-2, schematic).

## Kickback

We define the kickback as the split lost from the moment SAE leaves the low rail (10 % of VDDP) to
the decision, which we take when the StrongARM's outputs are 10 % of VDDP apart. From there the latch
regenerates on its own, and the lines are still kicked but no longer read. The sense_kickback bench
loads one amplifier with column 15 of the critical section, so the pair sees the extracted column and
its cells, every wordline low. The pair starts at a 150 mV split (high line at VDDA) and floats. SAE
comes from the macro's strobe driver, loaded by 15 more amplifiers and the line. The bench reads once
with each line high and keeps the worse loss.

Note that the offset bench fires on floating lines too, so its offset already includes the share of
the kickback that scales with the split. The budget's sum counts that share twice, and we keep the
sum as it stands.

| Corner | Kickback (mV) | SAE to outputs half a rail apart (ps) |
|---|---|---|
| tt | 20.6 | 235 |
| ss_cold | 24.8 | 360 |
| ff_hot | 20.0 | 189 |
| sf_cold | 23.5 | 292 |
| fs_hot | 21.4 | 298 |

All figures are from run H2-4 (extracted column, schematic amplifier). Before the resize the same
bench gave 51.8 mV at tt (run H2-2).

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an
estimate from .noise at one operating point. We take the point that the StrongARM passes through right
after SAE rises: SAE high, both inputs at the common mode of a 150 mV read, and both outputs held at
VDDP through 1 ohm. The input pair then works into the held outputs as it does while it integrates,
before the PMOS latch turns on, and the difference of the two drain currents is the output. Noise
after that point is divided by the gain built up by then, and we leave it out.

An integrator over a window T has a noise bandwidth of 1/(2T). The bench takes T from a transient with
balanced inputs, from SAE at half rail until the outputs' common mode is 0.3 V below VDDP, which is
about where the PMOS latch turns on. The input-referred noise is integrated from 1 Hz to 1/(2T). The
bitlines' own kT/C noise is left out. The bench also gives the input capacitance of the amplifier
seen from BL at 1 MHz, with SAE low (the load while the split develops) and at the noise operating
point. KLU gives wrong results in .noise, so this bench uses the sparse solver.

| Corner | Window (ps) | Noise, rms (mV) | Input capacitance, SAE low (fF) | Input capacitance, firing (fF) |
|---|---|---|---|---|
| tt | 77 | 1.18 | 2.09 | 6.29 |
| ss_cold | 134 | 0.74 | 2.08 | 5.88 |
| ff_hot | 52 | 1.79 | 2.51 | 6.63 |
| sf_cold | 111 | 0.82 | 2.10 | 6.02 |
| fs_hot | 97 | 1.30 | 2.24 | 6.27 |

All figures are from run H2-5 (schematic). Before the resize the bench gave 2.00 mV, 4.25 fF and
16.1 fF at tt (run H2-2).

## Budget

| Corner | Six sigma and mean (mV) | Kickback (mV) | Six times noise (mV) | Sum (mV) | Twice the sum (mV) |
|---|---|---|---|---|---|
| tt | 81.8 | 20.6 | 7.1 | 109.5 | 219.0 |
| ss_cold | 75.8 | 24.8 | 4.5 | 105.1 | 210.2 |
| ff_hot | 89.3 | 20.0 | 10.8 | 120.1 | 240.2 |
| sf_cold | 76.5 | 23.5 | 4.9 | 104.9 | 209.8 |
| fs_hot | 85.1 | 21.4 | 7.8 | 114.3 | 228.6 |

A split at SAE of at least the last column meets the budget at that corner. The read_split row takes
the largest, rounded up to 241 mV, at every corner, and the README gives the smallest split that
pattern_crit measures. With a 150 mV split the sum would miss by 45 to 60 mV. We tried plain
StrongARM sizings on the 18 fF floating line and found sums of 115 to 160 mV at 10 samples, since the
pair's area trades offset for kickback about one for one, so the split was raised instead. The record
rows keep each term no worse than these runs (sigma at most 15 mV, mean 2 mV, kickback 25 mV, noise
2 mV rms).

## Charge and timing

The charge is what the amplifier draws from VDDP over one strobe, reset included, at the worse
polarity. The strobe's charge is for the whole SAE line with its 16 amplifiers. The block testbench
has 20 fF lines and a small split of about 70 mV, and it counts from one strobe to the next. All
these figures are schematic, and the kickback bench's sit on the extracted column.

| Figure, tt | Before | After | Run |
|---|---|---|---|
| Amplifier, 150 mV split, column 15 (fC) | 49.6 | 38.1 | H2-2, H2-4 |
| Strobe driver and SAE line (fC) | 158.8 | 73.0 | H2-2, H2-4 |
| Amplifier, block testbench, small split (fC) | 67.1 | 46.7 | H2-7 |
| Amplifier, block testbench, full split (fC) | 68.5 | 46.3 | H2-7 |
| Block testbench, SAE to Q at a small split (ns) | 0.40 and 0.53 | 0.43 and 0.55 | H2-7 |

At ff_hot the amplifier draws 48.5 fC and the strobe 82.1 fC (run H2-4).

In the macro at ss_cold and 1.08 V, the read access is 6.64 ns at -20 C and 6.67 ns at 85 C, against
6.80 ns at -20 C before the resize, and no bit reads wrong. The amplifier at column 15 resolves
1.27 ns before PRE_N falls at both temperatures, against 1.22 ns before. The macro still reads full
swing there (runs H2-6 and H2-9, extracted array, schematic periphery).

## Split at SAE

The split at SAE in the macro is measured by the access and pattern_crit benches on column 15, at SAE
crossing half rail, as the cell drives it. pattern_crit prints the smallest over its reads of row 15
at every corner and both patterns (the read_split row), so the figures of record are those of the
latest sign-off run in the README. The sae_split bench and its table here date from the full-swing
read (commit 2a754f8) and were not run again.

## Runs

All runs use fixed seeds. `make sense-margin` runs the split, offset, kickback and noise benches at
the five corners. The offset, kickback and noise rows live in the record configuration, so CI does
not run them.

| Run | What was run | Commit |
|---|---|---|
| H2-1 | ac analysis of BL15 and BLB15 in the critical section at tt, by a deck of ours outside the project | 6a56dfd |
| H2-2 | the benches on the amplifier and strobe of 6a56dfd: `signoff sim benches/records.toml sense_kickback --corner tt`, sense_noise at tt, sense_offset at ff_hot (40 samples) | e9bfdc9, sense_noise of 9d26052 |
| H2-3 | `signoff sim benches/records.toml sense_offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` (200 samples) | fb720e4 |
| H2-4 | `signoff sim benches/records.toml sense_kickback --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` | e9bfdc9 |
| H2-5 | `signoff sim benches/records.toml sense_noise --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` | 9d26052 |
| H2-6 | `signoff sim signoff/bailrail.toml access --corner ss_cold --at temp=-20,85 -j 2` | e9bfdc9 |
| H2-7 | the senseamp block testbench at tt, on the amplifier of 6a56dfd and of fb720e4 | c8c766c |
| H2-8 | sense_offset at ff_hot, 10 samples for each device pair with the mismatch of the others off | fb720e4 |
| H2-9 | the access bench at ss_cold and -20 C on the amplifier and strobe of 6a56dfd | fb720e4 |
