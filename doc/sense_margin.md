# Sense margin

The StrongARM amplifiers fire at the falling clock edge, after the wordline has been open for the
whole high phase. The read margin is the bitline split at that moment less the amplifier's input
offset, which is untrimmed. The plan asks for a split of at least six sigma of the offset. We take
the figure of merit as the split less the mean offset and three sigma, which must stay positive.

## Split at SAE

The sae_split bench repeats the access bench's reads of row 15 on the critical netlist and takes
v(BLB15) - v(BL15) the way the cell drives it, at the moment SAE crosses half rail at the columns.
Row 15 holds the pattern at the first read and its inverse at the second, so each bitline is the
falling one once. The split is the smaller of the two.

| Corner | Falling line (mV) | Other line (mV) | Split (mV) | Falling clock edge to SAE (ns) |
|---|---|---|---|---|
| ss_cold (1.08 V, -20 C) | -7 | 1124 | 1131 | 0.67 |
| ff_hot (1.32 V, 85 C) | -81 | 1032 | 1113 | 0.40 |

At both corners the cell has pulled its bitline to VSS well before SAE, so the split is close to the
whole rail. The high line ends 44 mV above VDD at ss_cold and 290 mV below it at ff_hot. Neither was
traced further.

## Offset

The sense_offset bench holds one amplifier with the column's load on each bitline (11.9 fF, with a
precharge cell switched off), fired through a two-stage SAE driver. The bitlines are set through
100 kohm, so they settle at the operating point and float through the decision as they do in the
macro. Within one mismatch sample the bench bisects the input split over +-150 mV in 13 steps
(37 uV) and reads the decision from the StrongARM's outputs 1.9 ns after SAE rises. The offset is
the split at which the decision changes sign, positive when BL must be higher than BLB. The common
mode is 75 mV below VDD. A sample that reads wrong at either end of the span, or leaves the outputs
unresolved, stops the run.

Each corner has 40 fixed-seed samples with the kit's mismatch models on.

| Corner | Mean (mV) | Sigma (mV) | Mean plus 3 sigma, worse side (mV) |
|---|---|---|---|
| tt | 1.4 | 14.4 | 44.6 |
| ss_cold | 1.3 | 13.2 | 40.9 |
| ff_hot | 1.8 | 15.7 | 48.9 |
| sf_cold | 1.2 | 13.4 | 41.3 |
| fs_hot | 1.5 | 14.8 | 46.0 |

The means are within the sampling error of zero (2.5 mV for 40 samples). The sigma agrees with the
sizing of the input pair for six sigma under about 100 mV, which gives 94 mV at ff_hot.

## Margin

| Corner | Split (mV) | Mean plus 3 sigma (mV) | Split less offset (mV) |
|---|---|---|---|
| ss_cold | 1131 | 40.9 | 1090 |
| ff_hot | 1113 | 48.9 | 1064 |

The margin is positive at both corners by more than a volt, and the split is twelve times the six
sigma of the plan.

## Runs

All figures are schematic, from `make sense-margin` at commit 2a754f8:
`signoff sim benches/records.toml sae_split --corner ss_cold,ff_hot` (117 s and 104 s of ngspice) and
`signoff sim benches/records.toml sense_offset` (200 samples, 10.5 min on two cores). The offset rows
(mean plus three sigma of the offset, each sign, at most half the smallest split) live in the record
configuration so that the samples switch the mismatch models on, and CI does not run them.

Because the wordline stays open for the whole high phase, this margin depends on timing far more than
on the amplifier. A row in CI would cost about 4 minutes of one core for each corner to guard a
split that is more than twenty times the offset. It becomes worth a row if the wordline pulse is
shortened or SAE is moved earlier, and then the split bench belongs in it too.
