# Real-number model

The macro has a behavioural view in SystemVerilog, module `bailrail` in `model/bailrail_model.sv`. It
has the macro's own pins, with the four supplies as `real` ports, so a testbench can drop it where the
transistor macro would go. It covers three things: the access timing, the retention of each bit against
the array rail, and the current that the macro draws from VRET in retention. Its parameters come from
block simulations at the same process corner, made by the `model` bench, which then checks the model's
VRET current against the macro's own at every corner.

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

## Retention current

In retention the array sits on VDDA, which HR connects to VRET. The current drawn from the VRET pin is
what the loads on VDDA draw less what other paths push into VDDA and VRET:

    I_VRET = CELLS x I_cell(V, T) + I_columns(V) - I_HA(V) - I_HR(V)

| Term | What it is | Where it comes from |
|---|---|---|
| `I_cell` | one bitcell's leakage from its rail, bitlines at the rail and wordline low | the leakage law below, fitted to bitcell simulations |
| `I_columns` | the 16 columns' precharge, write driver and sense amplifier inputs on VDDA, with the PRE_N and WDEN drivers | a block simulation at 0.50 and 0.60 V |
| `I_HA` | HA's off current from VDD into VDDA | HA alone at the headers' size, gate, source and well at VDD |
| `I_HR` | HR's gate and well currents into VDDA and VRET (negative where HR draws) | HR alone at the headers' size, gate at VSS, well at VDD |

CELLS is 324, the 256 bits and the 68 dummy cells, since every dummy sits on VDDA with its wordline low
as the real cells do. The bitline current through the access devices is part of `I_cell`, so
`I_columns` holds only what the periphery draws of its own. The three terms outside the array are
each known at 0.50 and 0.60 V and taken between and near them as exponential in the rail, or as linear
where a term changes sign between the two rails (`rail_term`). The model keeps the array's share in
`i_array` and the pin current in `i_vret` (amperes).

HA and HR are simulated alone, biased as the design holds them in retention, and not inside the
headers block. The model therefore states which paths the headers should have, and any other path
that the headers' netlist grows shows up as a difference from the macro, as the planted fault
`controller_discharge_on_vret` below does.

The terms that matter depend on the corner. At ss_cold the cells draw only 42.6 pA and the columns
25.7 pA, so the columns' term is 39 % of the pin current there, against 4 to 15 % at the other corners.
HA and HR together push back between 0.7 % (fs_hot) and 2.5 % (ss_cold) of it. HR alone is a few
picoamperes at every corner, and at ff_hot it changes sign between 0.50 and 0.60 V (run H2-1,
model).

### Leakage law

One cell draws a subthreshold current and a temperature-independent tunnelling current from its rail:

    I_cell(V, T) = I_S (T/T0)^2 exp((lambda V - V_B) / v_T) (1 - exp(-V / v_T))  +  I_G exp(V / V_G)

Here v_T = kT/q and T0 = 300.15 K. In the subthreshold term, lambda is the DIBL coefficient over the
slope factor (eta/n). V_B is the threshold extrapolated to 0 K over n. A threshold that falls linearly
with temperature only adds a constant factor, which I_S takes up. The last factor sends the current to
zero with the rail. The second term is mostly gate current into the conducting pull-down. A scratch split
of the cell's terminal currents at tt put it at about a quarter of the cell's leakage at -20 C and
0.55 V, and under 3 % at 27 C. The fit gives it more (44 % at -20 C at tt), because it also takes up
what the subthreshold term misses in the cold.

We tried a subthreshold term alone first. Fitted at -20 and 85 C, it missed the cell at 27 C by 16 to
85 % across the five corners, because the cold current falls off more slowly than the warm one. With the
tunnelling term the law stayed within about 8 % of the cell over 0.40 to 0.70 V and -20, 0, 27, 55 and 85 C at
all five corners. Both results come from a scratch sweep of one bitcell at commit f6a285c (schematic),
which is not kept.

The law is fitted over 0.45 to 0.65 V and -20 to 85 C, and the model uses it only there. Outside that
range, which includes the VDD rail while the macro is awake, `i_array` and `i_vret` read -1 and
`leak_valid` is low. `i_vret` also reads -1 while the array is on VDD.

### Fit

The bench simulates one bitcell on 0.45, 0.50, 0.60 and 0.65 V rails at -20, 27 and 85 C. Each cell holds
a 1 set by `.ic`, its bitlines sit at the rail and its wordline is low, and its current is the average
over 0.5 to 1 us of a transient. The average over 0.25 to 0.5 us must agree within 1 %, or the bench
stops. The rail that the model is compared at, 0.55 V, is left out of the fit on purpose.

`model/leakage_fit.tcl` fits the law in two linear steps. The subthreshold term is fitted in logs to
the 27 and 85 C points, after the present tunnelling estimate has been taken off them. The tunnelling
term is then fitted in logs to what the subthreshold term leaves at -20 C. The two steps alternate until
no coefficient moves by more than 1e-10 of itself, which takes about fifteen rounds at tt. The fit stops with
an error if the cold points leave nothing for the tunnelling term.

## Parameters

| Parameter | Unit | Taken from |
|---|---|---|
| `LEAK_IS`, `LEAK_LAMBDA`, `LEAK_VB` | A, 1, V | the bitcell fit at 27 and 85 C |
| `LEAK_IG`, `LEAK_VG` | A, V | the bitcell fit at -20 C |
| `LEAK_V_MIN`, `LEAK_V_MAX`, `LEAK_T_MIN`, `LEAK_T_MAX` | V, C | the fit's range, 0.45 to 0.65 V and -20 to 85 C |
| `TERM_V_LOW`, `TERM_V_HIGH` | V | the two rails of the periphery terms, 0.50 and 0.60 V |
| `COL_I_LOW`, `COL_I_HIGH` | A | the column block at those rails (drawn) |
| `HA_I_LOW`, `HA_I_HIGH`, `HR_I_LOW`, `HR_I_HIGH` | A | HA and HR alone at those rails (pushed into the rail) |
| `TEMP` | C | the corner's temperature |
| `DRV_MEAN`, `DRV_SIGMA` | V | the DRV fit at the corner's process and 85 C |
| `SEED` | | the testbench |
| `T_CLK_Q` | ns | half the clock period plus the strobe and sense amplifier delay at the corner |

The defaults in the module are rough tt values, for a testbench that does not set them. The model
bench sets every parameter but `SEED` at every corner.

## Model bench

`benches/model.tcl` is a command bench (`model` in `signoff/bailrail.toml`). It lists every library cell
of the macro in `cell`, so the array is simulated from its extraction and the other blocks from their
schematics. At each corner it runs:

1. The three bitcell decks, and the fit.
2. The periphery terms in one deck at the corner's temperature: the column block on its own VDDA source,
   and HA and HR alone, each on a 0.50 V and a 0.60 V rail. The instance lines of HA and HR are read
   from the headers subcircuit, so a resize carries over to the model. The two windows must agree as
   in the bitcell decks.
3. The macro in retention (the transistor reference, below).
4. `model/drv.py` at 85 C for the DRV statistics.
5. The access block, for `T_CLK_Q`.
6. `benches/model_tb.sv` with all of these. It resets the model into retention at 0.55 V and reads
   `i_vret`, `i_array` and the periphery terms. It then wakes it, writes a checkerboard, holds it at
   the yield rail of 0.50 V for 1 us, wakes it again and reads every bit back.

Any ngspice error, failed or garbled measure, run at the wrong temperature, unsettled current, failure
of the DRV fit or Icarus failure stops the bench with a non-zero exit. The one warning let through is
ngspice's note of a singular matrix at a named node during the operating point, which the sense
amplifiers' tails give with VDDP off. Each corner takes one to two minutes on one core.

### Transistor reference

The reference is the macro's own current from the VRET pin. The bench takes the body of `bailrail`
from `macro/bailrail.spice`, with the extracted array, and feeds VRET from a 0.55 V source through the
pin's 50 ohm and 100 pF, as the macro benches do. VDD and VDDL sit at the corner's supply. The array
holds a checkerboard and the dummy ring zeros, set by `.ic`. The current is averaged over 1.5 to 2 us
and must agree within 1 % with the average over 1 to 1.5 us.

The two controller instances (XWAKE and XCTRL) are left out, and every net that joins them to the rest
of the macro is held by a source at its level in retention: RET, ISO and CLAMP at VDD, the others at
VSS. We did this because the full macro's transient from a set array state did not finish in 15 minutes
at tt, while this one takes 20 to 40 s. Neither controller is supplied from VRET, so this leaves out no
path into the pin. A change to the controllers' retention levels must be carried into `held_high` in
the bench.

### Access time

The access block is the SAE strobe driver with the 15 other amplifiers' pin load and the 13.7 fF line,
and one sense amplifier with its 10 fF Q load, on the corner's supply. The bitline split is the one a
read leaves at SAE (about a full rail, as in "Sense margin", section Split at SAE): one line at VSS and the
other at VDD. The strobe fires three times, reading a 1, a 0 and a 1, and the SAE-to-Q delay is the
worse of the two transitions, from the strobe's input at half rail to Q within 10 % of its rail.
`T_CLK_Q` is that delay plus the 5 ns half period, since the amplifiers fire at the falling edge.

The figure leaves out the controller's delay from the falling CLK edge to SAE_L, so it reads below the
macro's read access. At ss_cold and -20 C it is 6.37 ns in run C16 (model), against the macro's read
access in the README. The block run still sets a full rail at SAE, while the macro's read now leaves a
split of a few hundred millivolts there (the replica read), so it reads the amplifier's fastest case.
That block run was not changed with the replica read.

| Corner | SAE to Q (ns) | `T_CLK_Q` (ns) |
|---|---|---|
| tt | 0.900 | 5.900 |
| ss_cold | 1.368 | 6.368 |
| ff_hot | 0.663 | 5.663 |
| sf_cold | 1.040 | 6.040 |
| fs_hot | 1.188 | 6.188 |

These figures are tagged model (run C16), being the block's delay as the model uses it.

| Figure | Meaning |
|---|---|
| `leak_error_pct` | magnitude of the model's error against the macro, in percent (the specification's row, at most 25 %) |
| `leak_deviation_pct` | the same error with its sign (model above the macro is positive) |
| `leak_model_na`, `leak_macro_na` | the current from VRET at 0.55 V, from the model and from the transistors |
| `array_model_na`, `columns_model_na`, `headers_model_na` | the model's terms at 0.55 V: cells, columns, and HA and HR together (pushed in) |
| `array_cells` | bitcell instances in the array |
| `fit_is_ua`, `fit_lambda`, `fit_vb_mv`, `fit_ig_fa`, `fit_vg_mv` | the fitted coefficients |
| `fit_worst_residual_pct` | the largest misfit over the twelve bitcell points, with its sign |
| `cell_<rail>v_<temp>c_pa` | the twelve bitcell currents |
| `col_<rail>v_pa`, `ha_<rail>v_pa`, `hr_<rail>v_pa` | the periphery terms at 0.50 and 0.60 V |
| `drv_mean_mv`, `drv_sigma_mv`, `drv_sigma_bound_mv` | DRV statistics of the fit at 85 C, and sigma at its 95 % bound |
| `drv_4kb_mv`, `drv_4kb_margin_mv` | DRV at the 32768-bit quantile, and the 0.50 V rail less it |
| `sae_to_q_ns`, `t_clk_q_ns` | the access block's delay, and `T_CLK_Q` |
| `bits_checked`, `bits_lost`, `yield_rail_mv` | the checkerboard read back after the hold at the yield rail |

## Model against transistors

Run C16 is the `.ci/run` of commit 891a004 in a fresh clone, whose sign-off runs the model bench at
every corner. The model figures are tagged model and the macro figures schematic (extracted array,
schematic periphery). VRET is 0.55 V at every corner.

| Corner | Temperature | Model (nA) | Macro (nA) | Error | Cells (nA) | Columns (nA) | HA and HR (nA) | Worst fit misfit |
|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 8.058 | 8.063 | -0.06 % | 7.770 | 0.429 | 0.141 | -0.74 % |
| ss_cold | -20 C | 0.05121 | 0.05536 | -7.51 % | 0.04261 | 0.01025 | 0.00166 | -1.82 % |
| ff_hot | 85 C | 771.2 | 759.8 | +1.51 % | 755.7 | 25.48 | 9.898 | +0.65 % |
| sf_cold | -20 C | 1.097 | 1.095 | +0.13 % | 1.023 | 0.0936 | 0.02015 | -0.55 % |
| fs_hot | 85 C | 221.9 | 221.0 | +0.39 % | 216.2 | 7.107 | 1.495 | +0.76 % |

The worst error is 7.51 % at ss_cold, against the specification's 25 % (7.96 % in run C15, before every cell of the replica column was tied). The array term counts the
319 ordinary cells, and the five replica cells of the replica column are left to the macro. Before
the replica read and the resized amplifier, run H2-1 (commit 2f96421) gave 2.13 % at ss_cold and
0.01 % at tt. At ss_cold the macro now draws 4.2 pA more than the model. The replica cells and RBL's
precharge cell account for about 1.3 pA of that by the cell and column terms, and the rest was not
traced. The three right-hand model columns are the terms of the equation above, and the model is
their sum with HA and HR taken off. The compared rail lies between the fit's rails and between the
periphery terms' rails, but each corner's temperature is one of the fit temperatures, so the
comparison tests the law between rails and not between temperatures. Only the scratch sweep above,
made on the cell before its resize, looked at the temperatures in between.

| Corner | I_S (uA) | lambda | V_B (mV) | I_G (fA) | V_G (mV) |
|---|---|---|---|---|---|
| tt | 55.88 | 0.02767 | 395.3 | 56.57 | 210.9 |
| ss_cold | 86.12 | 0.03087 | 481.6 | 0.7909 | 114.4 |
| ff_hot | 50.80 | 0.02563 | 333.4 | 2660 | 495.0 |
| sf_cold | 16.77 | 0.02310 | 355.1 | 348.5 | 409.1 |
| fs_hot | 61.56 | 0.02897 | 379.7 | 110.4 | 219.1 |

Two planted faults are caught by this row. With the VDDC discharge device's drain on VRET instead of
VDDC (`controller_discharge_on_vret`, run H2-4: `signoff sim signoff/bailrail.toml model` at every
corner on a copy of commit 6a9b9da with the patch applied) the macro drew 42.4 to 64.0 uA from VRET, and the
error was 98.8 % (ff_hot) to 100.0 % (ss_cold). With the dummy rows' wordlines drawn to VDDA
(`dummy_rows_on_vdda`, run H2-3: the same at tt on a copy of commit 2f96421 with `make layout`) it
drew 1665 nA, an error of 99.50 %. The macro figures are tagged schematic and the model's model, and
the clean design's error at tt is the 0.01 % above. The layout fault was not run at the other corners
here, and signoff runs both faults at every corner.

A first circuit fault, the VDDP discharge device wired to VDDA (run H2-2 at tt: 1834 nA against
8.262 nA), was dropped after run C11. At ss_cold ngspice found no operating point with it, and the bench
stopped without a figure instead of failing the row (doc/failures.md).

## Retention yield of a 4 kB instance

A 4 kB instance holds 32768 bits and keeps its data only if every bit's DRV lies below the rail. We take
the rail at the low end of the retention pin's range less 20 mV of ripple, so 0.50 V. The figure is the
DRV that one bit in 32768 exceeds, DRV_MEAN + z x sigma with Q(z) = 1/32768 (z = 4.009), and the margin
is 0.50 V less it. A 4 kB instance has an even chance of holding a bit above that figure, so the margin
says how far the rail is from the instance's expected weakest bit. The model finds z by bisection on
`ln_upper_tail`.

The DRV statistics come from the DRV fit (`model/drv.py`, described in "DRV fit of the bitcell"): the DRV of the
matched cell, shifted and spread by the linear mismatch form. The bench runs it at the corner's process
and 85 C, where the DRV is highest, so the cold corners are taken at the hot DRV. The fit has no
samples of its own. Its linear form is fitted over 200 draws of the kit's mismatch, so we take sigma at
the upper end of its 95 % confidence interval for 200 samples, 1.090 times the fitted sigma. This does
not cover the form's own error against the drv bench, which the datasheet's DRV error budget puts within
5.3 mV of the bench's mean plus three sigma at 85 C.

| Corner | DRV mean (mV) | DRV sigma (mV) | Sigma at its 95 % bound (mV) | DRV of 1 bit in 32768 (mV) | Margin to 0.50 V (mV) |
|---|---|---|---|---|---|
| tt | 81.29 | 13.99 | 15.26 | 142.44 | 357.56 |
| ss_cold | 85.28 | 14.64 | 15.96 | 149.28 | 350.72 |
| ff_hot | 77.24 | 13.40 | 14.61 | 135.82 | 364.18 |
| sf_cold | 89.53 | 13.93 | 15.19 | 150.42 | 349.58 |
| fs_hot | 145.18 | 16.29 | 17.76 | 216.39 | 283.61 |

All of these are tagged model (run H2-1, and runs C15 and C16 gave the same). The worst case is fs_hot, where the 4 kB DRV lies 283.6 mV
below the 0.50 V rail. The checkerboard held at 0.50 V lost no bit at any corner. The fit's mean plus
three sigma is the datasheet's fit column at 85 C to within 0.1 mV at every corner.

The projection leaves out what the fit does not model: noise on the rail faster than the hold and a DRV
tail heavier than normal. The datasheet's DRV error budget carries the fit's steps to the rail.

## Running it

    signoff sim signoff/bailrail.toml model --corner tt
    python3 -m pytest -q tests/test_model.py

The tests check the fit against a known law (the coefficients return within 1e-6, doubled currents
double only the amplitudes, and a negative DIBL term keeps its sign), the periphery terms' interpolation
(exponential and linear, in both orders), the sigma bound against chi-square tables, the reader of a
device line, the error's sign and reference, the worst misfit in both orders, the readers against
missing, garbled and failed ngspice logs, and the bench against a simulator that returns such a log. In
Icarus they check the tail and its quantile against erfc, the leakage law and the pin current against
their formulas in Python, the law's range, the wake and access timing, the 4 kB DRV, and the loss of
every bit whose DRV lies above the rail.
