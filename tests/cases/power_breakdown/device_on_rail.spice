* a capacitor straight on a rail, which no meter would see
.subckt small VDD VDDL VRET VSS
XHDR VDD VDDL VRET VDDA VDDP VDDC RET PON VSS headers
C1 VDDA VSS 1p
.ends small
