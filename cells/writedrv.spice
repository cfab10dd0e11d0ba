* writedrv: pulls one bitline of the pair to VSS while WDEN is high
.subckt writedrv BL BLB D DN WDEN VSS

* BL side, writes a 0 (D low, DN high); stack of two sized to flip the cell at sf_cold with margin
XNBL1 BL  WDEN NBL VSS sg13_lv_nmos w=1.20u l=0.13u
XNBL2 NBL DN   VSS VSS sg13_lv_nmos w=1.20u l=0.13u

* BLB side, writes a 1
XNBR1 BLB WDEN NBR VSS sg13_lv_nmos w=1.20u l=0.13u
XNBR2 NBR D    VSS VSS sg13_lv_nmos w=1.20u l=0.13u

.ends writedrv
