# Corner crossings

The locked corners pair slow transistors with the cold end and fast ones with the hot end, and give
each process its own passives (ss with wcs, ff with bcs, the skewed corners with typ). The
specification's ranges allow every other pairing as well. Before the corners count as closed we ran
each block's shortest bench once at the crossings below, outside CI. Every figure here is schematic,
from `make crossings` at commit 2a754f8.

| Crossing | Transistors | Passives | VDD (V) | Temperature (C) | Why |
|---|---|---|---|---|---|
| ss/wcs/-20 | ss | wcs | 1.08 | -20 | the locked ss_cold, for reference |
| ss/bcs/-20 | ss | bcs | 1.08 | -20 | slow and cold against small capacitors |
| ss/bcs/85 | ss | bcs | 1.08 | 85 | slow and hot against small capacitors |
| ss/wcs/85 | ss | wcs | 1.08 | 85 | slow and hot |
| ff/bcs/1.08/85 | ff | bcs | 1.08 | 85 | fast and hot at low supply |
| ff/wcs/1.08/85 | ff | wcs | 1.08 | 85 | the same against large capacitors |
| ff/wcs/1.32/85 | ff | wcs | 1.32 | 85 | ff_hot against large capacitors |
| sf/-20, sf/85 | sf | typ | 1.08 | -20 and 85 | both temperature ends at the low supply |
| fs/-20, fs/85 | fs | typ | 1.08 | -20 and 85 | both temperature ends at the low supply |

The passive corner moves the MIM capacitors (the VDDP and VDDC decoupling in the headers) and every
wire load (cparasitic) by 10 %. The resistor corner is set with it, but the macro has no kit resistor,
so it changes nothing.

## Block testbenches

The sense amplifier and header testbenches run through tests/test_blocks.py with BLOCK_CROSSING set
(for example `BLOCK_CROSSING=ff/wcs/1.08/85`), so they are judged by the same checks as at typical.
The supply of each testbench is the crossing's, and VRET stays at 0.55 V. Each crossing took 22 to
29 s.

| Crossing | SAE to Q, worse side (ns) | Break-before-make gap (ns) | VDDP wake (ns) | VDDP min under load (V) | Testbench VDDP off (mV) | Q stage from VDD, VDDP off (pA) | Checks failed |
|---|---|---|---|---|---|---|---|
| ss/wcs/-20 | 0.89 | 0.57 | 7.4 | 0.984 | 0.003 | 2.5 | none |
| ss/bcs/-20 | 0.82 | 0.57 | 6.3 | **0.971** | 0.003 | 2.5 | headers_active_load |
| ss/bcs/85 | 0.83 | 0.67 | 7.5 | **0.962** | 0.010 | 24.6 | headers_active_load |
| ss/wcs/85 | 0.90 | 0.67 | 8.8 | 0.978 | 0.010 | 24.6 | none |
| ff/bcs/1.08/85 | 0.52 | 0.44 | 6.0 | **0.968** | 0.22 | **587** | senseamp_vddp_off, headers_active_load |
| ff/wcs/1.08/85 | 0.56 | 0.44 | 7.1 | 0.982 | 0.22 | **587** | senseamp_vddp_off |
| ff/wcs/1.32/85 | 0.40 | 0.27 | 5.6 | 1.228 | 0.26 | **618** | senseamp_vddp_off |
| sf/-20 | 0.64 | 0.48 | 6.0 | 0.981 | 0.003 | 2.6 | none |
| sf/85 | 0.65 | 0.58 | 7.1 | 0.974 | 0.10 | **262** | senseamp_vddp_off |
| fs/-20 | 0.70 | 0.42 | 6.3 | 0.979 | 0.003 | 3.2 | none |
| fs/85 | 0.71 | 0.49 | 7.5 | **0.9715** | 0.020 | **52.5** | senseamp_vddp_off, headers_active_load |

The checks hold SAE to Q within 1.0 ns, the gap at 0.1 ns or more, each rail's wake within 10 ns,
VDDP within 10 % of VDD under load (0.972 V at 1.08 V), the testbench's VDDP under 0.1 V once it is
switched off, and the Q stage under 50 pA from VDD while VDDP is off. Bold figures miss. The two
VDDP-off columns are from the sense amplifier tests alone (`pytest -k senseamp`), rerun at each
crossing at commit c6903e7, after the testbench gained its VDDP clamp (third miss below). Every
other column is from commit 2a754f8.

Every other check held at every crossing: both read polarities with the small and the full split,
Q held through precharge, ISO forcing Q low, HA and HR never on together (at most 109 nA through both,
ff/wcs/1.32/85), VDDA within 2 % of VDD before the next edge, and VDDA on VRET in retention.

## Access bench

The access bench ran on the critical netlist through `signoff sim benches/records.toml access`, with
the crossing's corner and `--at vdd=1.08` and the temperature. Each run took 94 to 114 s of ngspice.

| Crossing | Read access (ns) | Precharge margin (ns) | Bits read wrong |
|---|---|---|---|
| ss/bcs/-20 | 7.10 | 0.33 | 0 |
| ss/bcs/85 | 7.10 | 0.38 | 0 |
| ff/bcs/1.08/85 | 6.30 | 0.28 | 0 |
| ff/wcs/1.08/85 | 6.30 | 0.29 | 0 |
| sf/-20 | 6.55 | 0.34 | 0 |
| sf/85 | 6.55 | 0.38 | 0 |
| fs/-20 | 6.75 | 0.24 | 0 |
| fs/85 | 6.76 | 0.29 | 0 |

Read access stays within its 8 ns at every crossing and every read is right. The smallest precharge
margin is 0.24 ns, fs at -20 C.

## Misses

No circuit was changed for these runs. Two checks miss, and a third miss was the testbench's.

1. **Headers, VDDP droop under load.** With the MIM decoupling at bcs, VDDP falls to 0.962 V
   (ss/bcs/85), 0.968 V (ff/bcs/1.08/85) and 0.971 V (ss/bcs/-20) under the testbench's 0.6 mA
   periphery pulses, below the 0.972 V that 10 % of 1.08 V allows. fs/85 reaches 0.9715 V with typ
   capacitors. The same load passes at ss/wcs, so the 10 % smaller capacitors decide it. This is a
   miss of the headers block (HP and its VDDP decoupling).
2. **Sense amplifier, Q stage current with VDDP off.** The ISO-blocked output stack draws 52.5 pA at
   fs/85 against the 50 pA check, and 262 to 618 pA at sf/85 and ff at 85 C. These are subthreshold
   currents of the stack, not a conducting path, and the 50 pA bound was set at typical and 27 C.
   It is still a miss of the senseamp block's check at the hot crossings.
3. **Sense amplifier testbench, VDDP not collapsing (mended).** At ff and sf at 85 C the testbench's
   own VDDP switch (a 10 um PMOS at minimum length) leaked enough to hold VDDP at 0.11 to 0.25 V
   against its 10 Mohm bleed, so the test stopped before the Q-stage check. In the macro VDDP is
   pulled to VSS in retention, and the testbench now does the same with the headers block's clamp
   device once its header is off. VDDP then stays below 0.3 mV at every crossing, and Q below
   0.2 mV.

The access bench and every other block check held at every crossing.
