# Power-up notes

The macro powers up into retention. RST_N resets the always-on controller on VDDL, so RET is high and
PON low as soon as VDDL can hold a level. The header drivers sit on VDD, the same supply as VDDL in a
chip, so they follow at once: HA and HP turn off, HR connects VDDA to VRET, and the small NMOS devices
on RET pull VDDP and VDDC to VSS. CLAMP and ISO hold every wordline and Q low. Nothing leaves this
state until RST_N is high and a rising clock edge takes SLEEP=0, which starts the ordinary wake.

HR's n-well is on VDD, which is the highest rail once VDD is up. Before that the P+ source of HR
sits on VRET above an unpowered well, and with both header gates near 0 V, HR and HA conduct from
VRET into VDD. This is why VDD must come first.

## Bench

The power_up bench runs the critical netlist at ff_hot (ff, 1.32 V, 85 C, VRET 0.58 V), where the
junctions and the subthreshold paths conduct most. The supplies are those of the other macro benches:
VDD and VDDL share one source behind 2 ohm with an ammeter each, and VRET has 50 ohm and 100 pF on
chip. The clock and every input are held low through their source impedance, as an unpowered master
would hold them.

| Time | Order 0 (VRET first) | Order 1 (VDD first) |
|---|---|---|
| 1 to 6 us | VRET ramps to 0.58 V | |
| 1 to 11 us | | VDD and VDDL ramp to 1.32 V |
| 16 to 26 us | VDD and VDDL ramp to 1.32 V | |
| 16 to 21 us | | VRET ramps to 0.58 V |
| 34 us | RST_N rises, clock stopped | RST_N rises, clock stopped |
| 36 us | end | end |

Pin currents are signed into the macro, so a negative current is a pin that sinks. Each pin's peak
is logged both ways, and its settled average in three windows: the first supply alone (14 to 16 us),
both supplies up with RST_N low (32 to 34 us), and after the release (35 to 36 us). HR's well current
is the PSP model's body current (ibe), positive when the junction into the VDD well conducts forward.
The reset state is checked at 34 us and again at 36 us.

Every run draws the kit's mismatch (five fixed seeds). Without it the 31 real cells power up exactly
balanced and stay there, drawing 4.3 uA through HR and leaving VDDA 140 mV below VRET. A real array
resolves from its own mismatch within the ramp.

The simulator must also be allowed to resolve it. The cells sit on VDDA, which follows VRET through
HR in reset, so they pick their state on VRET's ramp. With the ramp as one straight piece the steps
grew to the deck's 100 ns maximum, and the implicit integrator held a cell that its mismatch left
near balance on its unstable midpoint: data cell x15_13 of sample 4 stayed at 0.256 and 0.254 V and
drew about 0.58 uA through HR (VDDA 17.5 mV off VRET, in both orders). The deck therefore draws
VRET's ramp as 50 straight pieces of 100 ns, and ngspice takes short steps after each corner. Sample
4 then resolves as the others do. Copies of the deck with 50 and with 250 pieces, run on samples 1
to 4 of both orders, agreed within 0.06 % on the reset state, the settled currents, the peak draws and
HR's well current. In the VDD-first order the charge returned into VRET (0.015 pC with 50 pieces,
0.003 pC with 250, both far under 2 pC) and VRET's peak sink (0.30 and 0.06 uA in sample 1) differed,
since both come from short spikes whose size follows the steps (run I15).

## Rows

| Row | Figure | Limit | Orders | Why |
|---|---|---|---|---|
| power_up_state | nodes out of the reset state | 0 | both | HA off and HR on (gates within 10 % of their rails), VDDA within 10 mV of VRET, VDDP and VDDC under 50 mV, Q and READY low |
| power_up_vret_charge | charge returned into VRET | 2 pC | both | 2 pC lifts the 100 pF on-chip decoupling by the 20 mV of ripple in the retention budget, and a retention supply can only source |
| power_up_well | peak forward current into HR's well | 1 uA | both | current the VRET supply must carry, held to a few times the macro's largest retention current (222 nA at fs_hot, 85 C) |
| power_up_sink | largest settled pin sink | 1 uA | VDD first | as above, for current pushed back into any supply |

The sink row holds only the order that the power-up rule allows. The VRET-first order is run and
printed, and its sink is recorded below.

## Results

All figures are schematic periphery on the extracted critical section, from run I15:
`signoff sim signoff/bailrail.toml power_up --corner ff_hot --samples 5 --at order=0,1` on the
working tree of commit 891a004, five samples in each order. Ranges give the least
and greatest of the five.

| Figure | Order 0 (VRET first) | Order 1 (VDD first) |
|---|---|---|
| VDD peak draw, peak sink (uA) | 0.26 to 0.33, -27.5 to -28.2 | 0.26 to 0.33, -0.21 to -0.22 |
| VDDL peak draw, peak sink (uA) | 92.7 to 96.2, -42.0 to -42.6 | 92.7 to 96.2, -42.0 to -42.6 |
| VRET peak draw, peak sink (uA) | 37.2 to 37.8, none | 14.2, -0.26 to -0.37 |
| VDD settled, first supply alone (uA) | -27.5 to -28.2 | 0.032 to 0.034 |
| VRET settled, first supply alone (uA) | 27.7 to 28.4 | -0.000015 |
| VDD, VDDL and VRET settled, RST_N low (uA) | 0.031 to 0.033, 0.13 to 0.14, 0.30 to 0.31 | the same |
| Largest settled sink (uA) | 27.5 to 28.2 | 0.000015 |
| HR well current, peak (nA) | 42.3 to 42.4 | 0 (reverse only) |
| Charge returned into VRET (pC) | 0 | 0.009 to 0.015 |
| VRET peak (mV) | 580.0 | 580.0 |
| VDDA off VRET at 34 us (mV) | 5.7 to 6.1 | 5.7 to 6.1 |
| Nodes out of the reset state | 0 | 0 |

VDDA now sits 5.7 to 6.1 mV off VRET in reset, with VRET carrying 0.30 uA, against 1.2 to 1.3 mV and
0.062 uA at commit 91e6b37. The critical netlist has changed since (it is now a section of the
extracted array, with the replica column as devices), and that current was not broken down by block.

The VDDL peaks both ways come from the RST_N edge at 34 us and last a few hundred picoseconds. The
VRET peak draw includes the 100 pF of on-chip decoupling charging on the ramp (11.6 uA at 0.58 V in
5 us).

With VRET first, VRET feeds about 28 uA into VDD while VDD is off, almost all through HR's channel
(its body is forward-biased by 0.58 V) into VDDA and on through HA. HR's well junction itself carries
only 42 nA. In a scratch run of the same deck without mismatch the back current stopped once VDD
passed about 0.45 V. A VDD supply that can't sink this current would be lifted by VRET, with the
controller on the same net, which is why the rule below puts VDD first.

Power-down was not simulated.

## Reset state and power-up order

This is the text for the datasheet.

**Reset state.** While RST_N is low the macro is in retention. HA and HP are off, HR connects the
array to VRET, the periphery rail is discharged, every wordline is held at VSS, and Q[15:0] and READY
are low. The macro stays in retention after RST_N rises until a rising CLK edge takes SLEEP=0, and the
first read is taken at the second edge after that one. The array contents after power-up are
undefined.

**Power-up order.**

1. Hold RST_N low.
2. Ramp VDD and VDDL together. They are one supply in a chip and have separate pins only to measure
   power.
3. Apply VRET once VDD is within 1.08 to 1.32 V.
4. Release RST_N. The clock may run, with SLEEP high to stay in retention.

To power down, remove VRET before VDD falls. VRET present while VDD is below about 0.45 V drives up to
28 uA (ff, 85 C) from VRET through the headers into VDD.
