* writedrv: pulls one bitline of the pair to VSS while WDEN is high
.subckt writedrv BL BLB D DN WDEN VSS

* BL side, writes a 0 (D low, DN high); stack of two sized to flip the cell at sf_cold with margin
XNBL1 BL  WDEN NBL VSS sg13_lv_nmos w=1.20u l=0.13u
XNBL2 NBL DN   VSS VSS sg13_lv_nmos w=1.20u l=0.13u

* BLB side, writes a 1
XNBR1 BLB WDEN NBR VSS sg13_lv_nmos w=1.20u l=0.13u
XNBR2 NBR D    VSS VSS sg13_lv_nmos w=1.20u l=0.13u

.ends writedrv

* WDEN driver on VDDA, 32 stack gates (about 55 fF with the line)
* Like the precharge driver it holds WDEN low in retention, when VDDP is off.
.subckt writedrv_enable IN WDEN VDDA VSS
XP1 mid IN  VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u
XN1 mid IN  VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u
XP2 WDEN mid VDDA VDDA sg13_lv_pmos w=3.2u l=0.13u
XN2 WDEN mid VSS  VSS  sg13_lv_nmos w=1.6u l=0.13u
.ends writedrv_enable
