* two nets with known wire capacitance: A has 4.5 fF, B has 2.5 fF
.subckt small A B VSS
X0 A B VSS VSS sg13_lv_nmos w=0.5u l=0.18u
C1 A VSS 1f
Cw2 A B 2e-15
Cw3 VSS B 0.5f
C4 B
+ A 1.5e-18
Cw5 VSS A 1.5F
.ends small
