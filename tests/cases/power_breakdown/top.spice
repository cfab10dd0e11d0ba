* small top with one instance of each kind
.include ../models/controller.spice

.subckt small CLK PRE_N SAE Q0 VDD VDDL VRET VSS
XWAKE CLK RET PON VDDL VSS wake
XCTRL CLK VDDC VSS ctrl
XHDR VDD VDDL VRET VDDA VDDP VDDC RET PON VSS headers
XPRE0 BL0 BLB0 PRE_N VDDA precharge
XSA0 BL0 BLB0 SAE Q0
+ VDDP VDD VSS senseamp
XW1 PRE_N VSS cparasitic c=13.70f
XARR BL0 BLB0 VDDA VSS array
.ends small

.subckt other A VDDA
XIN A VDDA inv
.ends other
