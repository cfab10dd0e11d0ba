* bitcell: 6T cell on the array rail VDDA
.subckt bitcell BL BLB WL VDDA VSS

* pull-down, W for a cell ratio (W/L) of 1.6 against the access device. L stays at 0.18 um because
* the DRV fit finds the kit's NMOS leakier at longer L (Vth 385 mV at 0.18 um, 350 mV at 0.22 um),
* which unbalances the cell against its pull-up and raises the 3-sigma DRV.
XPDL Q  QB VSS VSS sg13_lv_nmos w=0.50u l=0.18u
XPDR QB Q  VSS VSS sg13_lv_nmos w=0.50u l=0.18u

* access, near minimum so the read current stays within the bitline budget
XPGL BL  WL Q  VSS sg13_lv_nmos w=0.22u l=0.13u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.22u l=0.13u

* pull-up, widened for DRV as far as the sf_cold write margin allows with room left for a macro write
* At 0.30 um the 3-sigma margin is 110 mV against 100 mV needed, within the sampling error of 40 runs
* and above what the macro's own wordline gives, so we stop at 0.26 um.
XPUL Q  QB VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u
XPUR QB Q  VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u

.ends bitcell
