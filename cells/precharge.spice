* precharge: bitline pair restore and equalise to VDDA
.subckt precharge BL BLB PRE_N VDDA

* restore 20 fF from 0 to 95 % in about 1.5 ns
XPBL BL  PRE_N VDDA VDDA sg13_lv_pmos w=0.80u l=0.13u
XPBR BLB PRE_N VDDA VDDA sg13_lv_pmos w=0.80u l=0.13u

* equaliser, removes the last of the split before the wordline opens
XPEQ BL  PRE_N BLB  VDDA sg13_lv_pmos w=0.40u l=0.13u

.ends precharge
