# DRV fit of the bitcell

The bitcell keeps its data on the retention rail only if the rail stays above its data-retention voltage
(DRV), the lowest supply on which both stored states survive. We size the cell with the subthreshold DRV
model of H. Qin et al., "Standby supply voltage minimization for deep sub-micron SRAM" (Microelectronics
Journal, 2005), Section 2, fitted to the kit's sg13_lv devices in ngspice. The fit is `model/drv.py`,
run by signoff as the command bench `drv_fit` (`make drv-fit` runs it at tt, 27 and 85 C).

## Fit

The bench reads the bitcell from `$SIGNOFF_NETLIST` and gives each device its role by its wiring, not its
name: the pull-up, pull-down and access device of node Q, and the same three of QB. For every distinct
device size it writes one deck on `$SIGNOFF_HEADER` (the corner's models, temperature and options) that
sweeps the gate from 0 to 0.8 V at |Vds| of 50 and 100 mV, body tied to source. From each device it takes:

| quantity | how |
|---|---|
| slope factor n | line through ln(Id / (1 - exp(-Vds/vt))) against Vgs, 0 to 100 mV, at \|Vds\| = 100 mV |
| Ioff | the same line at Vgs = 0, the paper's Eq. 8 |
| Vth | Vgs at 100 nA per square at \|Vds\| = 50 mV |
| I0 | Ioff / ((W/L) exp(-Vth / n vt)), Eq. 7, written to `drv_fit.json` only |
| d ln(Ioff)/dW and /dL | from neighbours at W +- 20 nm and L +- 10 nm |

The local mismatch of each device comes from the kit's own mismatch library, read at run time: Vth
sigma 3.9 mV.um (n) and 2.2 mV.um (p) over sqrt(WL), a mobility factor of 0.5 %.um and 0.33 %.um, 4 nm in
W and 2 nm in L. The last three are turned into a sigma of ln(beta) through the fitted derivatives, so the
strong narrow-width effect of the 0.18 um PMOS (10 % of beta) is kept.

Fitted devices at tt (run F2, with the 0.30 um pull-up that the sizing tried before settling on 0.26 um):

| device | W/L (um) | n, 27 C | Ioff (pA), 27 C | Vth (mV), 27 C | n, 85 C | Ioff (pA), 85 C | sigma Vth (mV) |
|---|---|---|---|---|---|---|---|
| pull-down | 0.50/0.18 | 1.360 | 7.17 | 385 | 1.347 | 120 | 13.0 |
| access | 0.22/0.13 | 1.452 | 1.38 | 451 | 1.439 | 23.2 | 23.1 |
| pull-up | 0.30/0.13 | 1.601 | 5.48 | 462 | 1.563 | 73.8 | 11.1 |

## Model

DRV(0) is the paper's Eq. 9, unity loop gain with the stored nodes at the rails, taken for both stored
states and the larger kept. For this cell it is far too low (14 to 23 mV against 58 to 87 mV in ngspice),
because at the DRV the nodes are nowhere near the rails. The closed-form refinement of Eqs. 10 and 11
shows it: at DRV(0) Eq. 11 puts the high node at -10 to -48 mV. Note that Eq. 12 in our copy of the
paper is garbled past reading, so we do not use its one-step form.

The refinement solves the stored nodes instead. Each node is balanced with the full currents of Eq. 8
(pull-up, access from a bitline at the rail, pull-down), which gives each inverter's transfer curve, and
the refined DRV is the lowest rail on which the loop Q to QB to Q still has three fixed points. That is
Eq. 1 at the real stored state, where it meets the metastable point. As a check, a symmetric cell with
equal devices and no access leakage closes at 2 vt ln(1 + n), which the tests hold to 50 uV.

The linear form is Eq. 13 in each device's local Vth and beta, for the state with Q low:
DRV = DRV_matched + sum of (a_i dbeta_i/beta_i + b_i dVth_i). A matched cell loses both states at once,
so the DRV grows with the cube root of the squared mismatch rather than linearly, and derivatives at the
matched point mean little. We therefore fit a_i and b_i by least squares to the refined model over 200
draws of the kit's mismatch (fixed seed), as the paper fitted its coefficients to SPICE. A draw that loses
the QB-low state enters with its devices mirrored. The DRV of a cell is the larger of the two states'
forms, which are jointly normal, and its mean and sigma follow from Clark's moments of the maximum of two
normal variables. The 3-sigma case is that mean plus three sigma, the statistic of the 40-sample bench.

Coefficients at tt, 85 C, with the 0.30 um pull-up (run F2). Roles are those of the paper's Fig. 1, M1 to M6, with
Q as the low node V1:

| role | device | b_i (mV/mV) | a_i (mV per unit dbeta/beta) |
|---|---|---|---|
| M1 | pull-up on Q | -0.66 | 29.5 |
| M2 | pull-down on Q | 0.87 | -19.3 |
| M3 | pull-up on QB | 0.88 | -38.8 |
| M4 | pull-down on QB | -1.07 | 39.9 |
| M5 | access on Q | -0.09 | 4.4 |
| M6 | access on QB | 0.04 | -3.5 |

As in the paper (its Section 5.2), the inverter of M3 and M4 on the high node is where the state is lost,
and the access devices hardly matter.

## Model against ngspice

The schematic and extracted figures come from the `drv` bench, in which the smaller hold-SNM lobe
closes. Its 3-sigma case is mean plus three sigma of 40 mismatch samples. All at tt.

| pull-up (um) | temp | case | model (mV) | drv bench (mV) | runs |
|---|---|---|---|---|---|
| 0.18/0.13, first cut | 27 C | matched cell | 66.4 | 69.7 | F1, D1 (schematic) |
| 0.18/0.13 | 27 C | 3 sigma | 131.6 | 130.1 | F1, D2 (schematic) |
| 0.18/0.13 | 85 C | matched cell | 78.6 | 87.3 | F1, D1 (schematic) |
| 0.18/0.13 | 85 C | 3 sigma | 145.5 | 146.1 | F1, D2 (schematic) |
| 0.30/0.13, trial | 27 C | matched cell | 49.7 | 58.4 | F2, D3 (schematic) |
| 0.30/0.13 | 27 C | 3 sigma | 104.5 | 106.3 | F2, D4 (schematic) |
| 0.30/0.13 | 85 C | matched cell | 60.7 | 68.9 | F2, D3 (schematic) |
| 0.30/0.13 | 85 C | 3 sigma | 118.3 | 120.9 | F2, D4 (schematic) |
| 0.26/0.13, released | 27 C | matched cell | 51.5 | 58.9 | F3, D7 (extracted) |
| 0.26/0.13 | 27 C | 3 sigma | 108.5 | 112.3 | F3, D8 (extracted) |
| 0.26/0.13 | 85 C | 3 sigma | 123.3 | 126.7 | F3, D6 (extracted) |

The 3-sigma cases agree within 4 mV. The matched cell reads 3 to 9 mV low in the model, which has no
drain-induced barrier lowering.

## Sizing

A longer pull-down was tried first, as the specification's sizing asks, but in this kit the low-Vt
NMOS leaks more at longer L for the same W/L (Vth 385 mV at 0.18 um, 350 mV at 0.22 um). With the 0.30
um pull-up, a 0.61/0.22 pull-down raised the 3-sigma DRV at 85 C from 120.9 to 130.5 mV in the bench
(117.7 to 129.0 mV in the model, run D5 and Z1), so the pull-down stays at 0.50/0.18, already longer
than the 0.13 um minimum and widened to a cell ratio of 1.6 against the access device.

The pull-up is widened from 0.18 to 0.26 um. At 0.30 um the write margin at sf_cold (mean less three
sigma of 40) came to 110.0 mV against 100 mV needed, within the sampling error of 40 runs and above
what the macro's own wordline gives, and at 0.26 um to 127.6 mV (run K1, schematic). The released
cell gives 124.2 mV on its extracted layout in the sign-off run C2 of the README.

## Runs

| Run | Command | Commit |
|---|---|---|
| F1 | `drv_fit` at tt, 27 and 85 C, pull-up 0.18/0.13 | 60a473e |
| F2 | `drv_fit` at tt, 27 and 85 C (`make drv-fit`), pull-up 0.30/0.13 | 8586a0b |
| F3 | `drv_fit` at every corner, 27 and 85 C, released cell | de6608c (see the datasheet) |
| D1 | `drv --samples 0` at tt, 27 and 85 C | f6a285c |
| D2 | `drv` at tt, 40 samples, 27 C and 85 C | f6a285c and 60a473e |
| D3 | `drv --samples 0` at tt, 27 and 85 C | 8586a0b |
| D4 | `drv` at tt, 40 samples, 85 C and 27 C, cell of 8586a0b | 60a473e and acf962c |
| D5 | `drv` at tt, 85 C, 40 samples, pull-down 0.61/0.22 and pull-up 0.30/0.13 | 60a473e |
| D6 to D8 | `drv` at every corner and at tt, 27 C, released cell (see the datasheet) | 726c079 and de6608c |
| K1 | `write_margin` at sf_cold and ss_cold, `read_snm` at fs_hot and ff_hot, `hold_snm` at fs_hot, 40 samples, cell of 8586a0b (write margin also with a 0.26/0.13 pull-up) | acf962c |
| Z1 | `model/drv_sizing.py --draws 100` at tt, 85 C, on the header of F1 | acf962c |

Runs D2, D4, D5 and K1 on a commit before 8586a0b had the cell's sizes edited in for the run. The
benches and the configuration are the same in all these commits. The whole sign-off (run C2 of the
README) ran the caps at every corner on the released, extracted cell.
