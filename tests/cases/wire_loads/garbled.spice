* a capacitor whose value is no number
.subckt garbled A VSS
C1 A VSS one_femto
.ends garbled
