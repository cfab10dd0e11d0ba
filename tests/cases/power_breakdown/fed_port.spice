* VDDA as a port of the top, so nothing inside feeds it
.subckt small VDD VDDL VRET VDDA VSS
XHDR VDD VDDL VRET VDDA VDDP VDDC RET PON VSS headers
XPRE0 BL0 BLB0 PRE_N VDDA precharge
.ends small
