* bitcell: 6T cell on the array rail VDDA
.subckt bitcell BL BLB WL VDDA VSS

* pull-down, L above minimum for DRV and leakage, W for a cell ratio (W/L) of 1.6 against the access device
XPDL Q  QB VSS VSS sg13_lv_nmos w=0.50u l=0.18u
XPDR QB Q  VSS VSS sg13_lv_nmos w=0.50u l=0.18u

* access, near minimum so the read current stays within the bitline budget
XPGL BL  WL Q  VSS sg13_lv_nmos w=0.22u l=0.13u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.22u l=0.13u

* pull-up, above minimum width for hold SNM, capped by the sf_cold write margin
XPUL Q  QB VDDA VDDA sg13_lv_pmos w=0.18u l=0.13u
XPUR QB Q  VDDA VDDA sg13_lv_pmos w=0.18u l=0.13u

.ends bitcell
