* stand-ins with known answers for the kickback and noise benches

* SAE couples 2 fF into BL and 1 fF into BLB. The outputs part the way the split points, slowly
* enough that SAE is at its rail when they are 10 % of a rail apart.
.subckt kick_amplifier BL BLB SAE ISO Q VDDP VDD VSS
XCL SAE BL cparasitic c=2f
XCR SAE BLB cparasitic c=1f
RPL outl VDDP 10k
RPR outr VDDP 10k
XCOL outl VSS cparasitic c=200f
XCOR outr VSS cparasitic c=200f
BDL outl VSS I = 0.67e-3*v(SAE)*max(v(BL)-v(BLB), 0)
BDR outr VSS I = 0.67e-3*v(SAE)*max(v(BLB)-v(BL), 0)
RQ Q VSS 1meg
.ends kick_amplifier

* 5 fF on BL, a noiseless 0.1 mS from the split into outl, and outputs that fall with SAE through
* 100 kohm and 10 fF. Only outl's pull-up makes noise.
.subckt noise_amplifier BL BLB SAE ISO Q VDDP VDD VSS
XCIN BL VSS cparasitic c=5f
GIN outl VSS BL BLB 0.1m
RPL outl VDDP 100k
RPR outr VDDP 100k noisy=0
XCOL outl VSS cparasitic c=10f
XCOR outr VSS cparasitic c=10f
GDL outl VSS SAE VSS 10u
GDR outr VSS SAE VSS 10u
RQ Q VSS 1meg
.ends noise_amplifier
