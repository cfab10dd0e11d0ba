# Real-number model

The macro has a behavioural view in SystemVerilog, module `bailrail` in `model/bailrail_model.sv`. It
has the macro's own pins, with the four supplies as `real` ports, so a testbench can drop it where the
transistor macro would go. It covers three things: the access timing, the retention of each bit against
the array rail, and the array's leakage against rail voltage and temperature. Its leakage coefficients
are fitted to bitcell simulations at the same process corner, and the `model` bench checks the result
against the transistor array at every corner.

## Pins

| Pin | Type | Function |
|---|---|---|
| CLK, RST_N, CE, WE, SLEEP | logic in | as on the macro |
| A[3:0], D[15:0] | logic in | address and write data |
| Q[15:0] | logic out | read data, low in retention, unknown from the wake until the first read |
| READY | logic out | high while the macro takes cycles |
| VDD, VRET, VSS | real in | active rail, retention pin and ground, in volts |
| VDDL | real in | controller rail, carried for the pin list and not used |

## Operation

The model follows the controller cycle by cycle. Inputs are taken by latches that are open while CLK is
low, and a cycle is taken at a rising edge where CE, READY and the latched copy of the awake state are
all high. A write stores D at once. A read drives Q `T_CLK_Q` after the edge and Q then holds until the
next read.

An edge that takes SLEEP=1 puts the array on VRET and drives Q low. READY already falls while CLK is low
with SLEEP=1 latched, so that edge never takes a cycle. Waking takes two edges with SLEEP=0: the first
moves the array back to VDD, the second raises READY, and the third is the first that can take a cycle.
RST_N low puts the model into retention at once, as the controller does.

## Retention of each bit

At time zero every bit draws its own data-retention voltage from a normal distribution with mean
`DRV_MEAN` and sigma `DRV_SIGMA` (`$dist_normal` in microvolts, seeded by `SEED`). The array rail is VDD
less VSS while awake and VRET less VSS in retention. Whenever it changes, and after each write, every bit
whose DRV lies above it becomes unknown. A self-checking testbench therefore sees a lost bit as an X on
Q after the wake.

## Leakage

One cell draws a subthreshold current and a temperature-independent tunnelling current from its rail:

    I_cell(V, T) = I_S (T/T0)^2 exp((lambda V - V_B) / v_T) (1 - exp(-V / v_T))  +  I_G exp(V / V_G)

Here v_T = kT/q and T0 = 300.15 K. In the subthreshold term, lambda is the DIBL coefficient over the
slope factor (eta/n). V_B is the threshold extrapolated to 0 K over n. A threshold that falls linearly
with temperature only adds a constant factor, which I_S takes up. The last factor sends the current to
zero with the rail. The second term is mostly gate current into the conducting pull-down. A scratch split
of the cell's terminal currents at tt put it at about a quarter of the cell's leakage at -20 C and
0.55 V, and under 3 % at 27 C. The fit gives it more (44 % at -20 C at tt), because it also takes up
what the subthreshold term misses in the cold. The array draws `CELLS` times I_cell. These are the 256 bits and the
68 dummy cells, since every dummy sits on VDDA with its wordline low as the real cells do. The model
keeps the result in `i_array` (amperes).

We tried a subthreshold term alone first. Fitted at -20 and 85 C, it missed the cell at 27 C by 16 to
85 % across the five corners, because the cold current falls off more slowly than the warm one. With the
tunnelling term the law stayed within about 8 % of the cell over 0.40 to 0.70 V and -20, 0, 27, 55 and 85 C at
all five corners. Both results come from a scratch sweep of one bitcell at commit f6a285c (schematic),
which is not kept.

### Fit

The bench simulates one bitcell on 0.45, 0.55 and 0.65 V rails at -20, 27 and 85 C. Each cell holds a 1
set by `.ic`, its bitlines sit at the rail and its wordline is low, and its current is the average over
0.5 to 1 us of a transient. The average over 0.25 to 0.5 us must agree within 1 %, or the bench stops.

`model/leakage_fit.tcl` fits the law in two linear steps. The subthreshold term is fitted in logs to
the 27 and 85 C points, after the present tunnelling estimate has been taken off them. The tunnelling
term is then fitted in logs to what the subthreshold term leaves at -20 C. The two steps alternate until
no coefficient moves by more than 1e-10 of itself, which takes about fifteen rounds at tt. The fit stops with
an error if the cold points leave nothing for the tunnelling term.

| Parameter | Unit | Taken from |
|---|---|---|
| `LEAK_IS`, `LEAK_LAMBDA`, `LEAK_VB` | A, 1, V | the bitcell fit at 27 and 85 C |
| `LEAK_IG`, `LEAK_VG` | A, V | the bitcell fit at -20 C |
| `TEMP` | C | the corner's temperature |
| `DRV_MEAN`, `DRV_SIGMA` | V | `model/drv_mismatch.txt`, from the drv bench (run D6) |
| `SEED` | | the testbench |
| `T_CLK_Q` | ns | 6.99 ns by default, the worst read access of run S1 (ss_cold, 1.08 V, 85 C, schematic) |

The defaults of the leakage and DRV parameters are those of tt. The model bench sets them again at
every corner.

## Model bench

`benches/model.tcl` is a command bench (`model` in `signoff/bailrail.toml`). At each corner it runs the
bitcell fit, then the transistor reference, then the model in Icarus:

1. The three bitcell decks, and the fit.
2. The array of `cells/array.spice` (324 cells), with every wordline low and every bitline on VDDA. VDDA
   is fed from a 0.55 V source through the pin's 50 ohm and carries 100 pF. The cells hold a
   checkerboard and the dummy ring holds zeros, all set by `.ic`. The current is averaged over 1.5 to
   2 us and must agree within 1 % with the average over 1 to 1.5 us.
3. `benches/model_tb.sv` with the fitted coefficients. It resets the model into retention at 0.55 V and
   reads `i_array`. It then wakes it, writes a checkerboard, holds it at the yield rail for 1 us, wakes
   it again and reads every bit back.

Any ngspice error, failed or garbled measure, run at the wrong temperature, unsettled current or Icarus
failure stops the bench with a non-zero exit. Each corner takes about a minute on one core.

| Figure | Meaning |
|---|---|
| `leak_error_pct` | magnitude of the model's error against the array, in percent (the specification's row, at most 25 %) |
| `leak_deviation_pct` | the same error with its sign (model above the array is positive) |
| `leak_model_na`, `leak_schematic_na` | the array's retention leakage at 0.55 V from the model and from the transistors |
| `fit_is_ua`, `fit_lambda`, `fit_vb_mv`, `fit_ig_fa`, `fit_vg_mv` | the fitted coefficients |
| `fit_worst_residual_pct` | the largest misfit over the nine bitcell points, with its sign |
| `cell_<rail>v_<temp>c_pa` | the nine bitcell currents |
| `bits_checked`, `bits_lost` | the checkerboard read back after the hold at the yield rail |
| `drv_margin_sigma`, `yield_4kb_pct`, `fail_bits_per_million`, `fail_bits_per_million_log10` | the 4 kB projection below |

## Model against transistors

Run M1 is `signoff sim signoff/bailrail.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` at
commit e1cc3d9. The model figures are tagged model and the array figures schematic (no layout exists
yet). The retention rail is 0.55 V at every corner.

| Corner | Temperature | Model (nA) | Array (nA) | Error | Worst fit misfit |
|---|---|---|---|---|---|
| tt | 27 C | 6.451 | 6.463 | -0.20 % | +0.92 % |
| ss_cold | -20 C | 0.04053 | 0.04156 | -2.47 % | -2.47 % |
| ff_hot | 85 C | 655.0 | 657.0 | -0.31 % | +0.71 % |
| sf_cold | -20 C | 0.4949 | 0.4893 | +1.14 % | +1.14 % |
| fs_hot | 85 C | 211.6 | 212.5 | -0.42 % | +1.00 % |

The worst error is 2.47 % at ss_cold, against the specification's 25 %. Every corner's temperature is one
of the fit temperatures, so this row checks the law's misfit at that point and that the array draws
exactly 324 cells' worth of current. It does not check the law between fit points. The scratch sweep
above covers that. In run M1 the array drew 324 times the single cell's current to better than 0.1 % at every corner.

| Corner | I_S (uA) | lambda | V_B (mV) | I_G (fA) | V_G (mV) |
|---|---|---|---|---|---|
| tt | 62.34 | 0.02878 | 403.6 | 34.67 | 187.5 |
| ss_cold | 86.83 | 0.03189 | 486.1 | 0.8832 | 117.3 |
| ff_hot | 62.69 | 0.02671 | 344.9 | 1360 | 383.4 |
| sf_cold | 29.01 | 0.02455 | 385.9 | 106.9 | 285.7 |
| fs_hot | 59.39 | 0.02918 | 379.4 | 111.1 | 218.3 |

## Retention yield of a 4 kB instance

A 4 kB instance holds 32768 bits and keeps its data only if every bit's DRV lies below the rail. We take
the rail at the 0.55 V setting less 20 mV of ripple, so 0.53 V. With a normal DRV the chance that a bit
is lost is p = Q(z), where z = (0.53 V - DRV_MEAN) / DRV_SIGMA and Q is the normal upper tail, so the
yield is (1 - p)^32768. The model computes ln Q(z) directly (`ln_upper_tail`), because Q underflows a
double far out in the tail. The expected number of failing bits per million instances is
10^6 x 32768 x p.

The DRV mean and sigma come from the drv bench's own fixed-seed mismatch run, not from simulations the
model bench makes. `model/drv_table.tcl` runs `signoff sim signoff/bailrail.toml drv --corner CORNER -j 2`
at each corner and types the 40 samples' mean, sigma (n - 1) and worst into `model/drv_mismatch.txt`
(run D6, commit 726c079, extracted bitcell with the 0.26/0.13 um pull-up). The drv row holds that bench
at 85 C, so every corner's DRV is taken hot, where it is highest. The table must be made again whenever
the bitcell or its layout changes.

Run M2 is `signoff sim signoff/bailrail.toml model` at commit de6608c, at tt with `-j 1` and at the
other four corners with `-j 2`, on the statistics of D6.

| Corner | DRV mean (mV) | DRV sigma (mV) | Margin | Margin, sigma at its 95 % bound | Yield | Failing bits per million instances |
|---|---|---|---|---|---|---|
| tt | 89.6 | 12.36 | 35.6 sigma | 29.0 sigma | 100 % | 8e-268 |
| ss_cold | 91.8 | 13.42 | 32.7 sigma | 26.5 sigma | 100 % | 1e-223 |
| ff_hot | 86.6 | 12.03 | 36.9 sigma | 30.0 sigma | 100 % | 3e-287 |
| sf_cold | 96.5 | 10.88 | 39.8 sigma | 32.4 sigma | 100 % | 5e-337 |
| fs_hot | 148.1 | 15.28 | 25.0 sigma | 20.3 sigma | 100 % | 1e-127 |

The DRV statistics are tagged extracted (run D6). The margins, yields and failing bits are tagged model
(run M2). The sf_cold figure of failing bits underflows a double and is printed as 0, so it is given
here from `fail_bits_per_million_log10`. The bound column takes sigma at the upper end of its 95 %
confidence interval from 40 samples, 1.23 times the sample sigma. The worst case is fs_hot, where the
rail sits 25 sigma above the mean DRV and 382 mV above it. At the low end of the retention pin's range,
0.52 V less the same ripple, the margin there is still 23 sigma.

The yield reads 100 % because the tail is taken from a normal fitted to 40 samples, 20 and more sigma
beyond the last of them. No sampled bit came within 350 mV of the rail, so the margin in sigma and in
millivolts says more than the yield does. The projection leaves out what the drv bench does not
simulate: noise on the rail faster than the hold and a DRV tail heavier than normal. The datasheet
carries the DRV error budget from these statistics to the rail.

Before the resize (run D1, `drv --samples 40` at commit f6a285c, schematic, pull-up 0.18/0.13 um) the
fs_hot mean was 175.1 mV with a sigma of 15.91 mV, and run M1 put its margin at 22.3 sigma.

## Running it

    signoff sim signoff/bailrail.toml model --corner tt
    python3 -m pytest -q tests/test_model.py

The tests check the fit against a known law (the coefficients return within 1e-6, doubled currents
double only the amplitudes, and a negative DIBL term keeps its sign), the error's sign and reference,
the worst misfit in both orders, the readers against missing, garbled and failed ngspice logs, and the
bench against a simulator that returns such a log. In Icarus they check the tail and yield functions
against erfc, the leakage law against its own formula in Python, the wake and access timing, and the
loss of every bit whose DRV lies above the rail.
