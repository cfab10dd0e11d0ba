* array, 2 x 2 with a dummy row, written by hand in the extraction's form
.subckt array BL0 BL1 BLB0 BLB1 WL0 WL1 VDDA VSS
X0 x0_0_q WL0 BL0 VSS sg13_lv_nmos w=0.22u l=0.13u
X1 BLB0 WL0 x0_0_qb VSS sg13_lv_nmos w=0.22u l=0.13u
X2 x0_0_q x0_0_qb VSS VSS sg13_lv_nmos w=0.5u l=0.18u
X3 VSS x0_0_q x0_0_qb VSS sg13_lv_nmos w=0.5u l=0.18u
X4 VDDA x0_0_qb x0_0_q VDDA sg13_lv_pmos w=0.26u l=0.13u
X5 x0_0_qb x0_0_q VDDA VDDA sg13_hv_pmos w=0.26u l=0.13u
X6 x0_1_q WL0 BL1 VSS sg13_lv_nmos w=0.22u l=0.13u
X7 BLB1 WL0 x0_1_qb VSS sg13_lv_nmos
+ w=0.22u l=0.13u
X8 x0_1_q x0_1_qb VSS VSS sg13_lv_nmos w=0.5u l=0.18u
X9 VSS x0_1_q x0_1_qb VSS sg13_lv_nmos w=0.5u l=0.18u
X10 VDDA x0_1_qb x0_1_q VDDA sg13_lv_pmos w=0.26u l=0.13u
X11 x0_1_qb x0_1_q VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u
X12 x1_0_q WL1 BL0 VSS sg13_lv_nmos w=0.22u l=0.13u
X13 BLB0 WL1 x1_0_qb VSS sg13_lv_nmos w=0.22u l=0.13u
X14 x1_0_q x1_0_qb VSS VSS sg13_lv_nmos w=0.5u l=0.18u
X15 VSS x1_0_q x1_0_qb VSS sg13_lv_nmos w=0.5u l=0.18u
X16 VDDA x1_0_qb x1_0_q VDDA sg13_lv_pmos w=0.26u l=0.13u
X17 x1_0_qb x1_0_q VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u
X18 x1_1_q WL1 BL1 VSS sg13_lv_nmos w=0.22u l=0.13u
X19 BLB1 WL1 x1_1_qb VSS sg13_lv_nmos w=0.22u l=0.13u
X20 x1_1_q x1_1_qb VSS VSS sg13_lv_nmos w=0.5u l=0.18u
X21 VSS x1_1_q x1_1_qb VSS sg13_lv_nmos w=0.5u l=0.18u
X22 VDDA x1_1_qb x1_1_q VDDA sg13_lv_pmos w=0.26u l=0.13u
X23 x1_1_qb x1_1_q VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u
X24 xdt_0_q VSS BL0 VSS sg13_lv_nmos w=0.22u l=0.13u
X25 BLB0 VSS xdt_0_qb VSS sg13_lv_nmos w=0.22u l=0.13u
X26 xdt_0_q xdt_0_qb VSS VSS sg13_lv_nmos w=0.5u l=0.18u
X27 VSS xdt_0_q xdt_0_qb VSS sg13_lv_nmos w=0.5u l=0.18u
X28 VDDA xdt_0_qb xdt_0_q VDDA sg13_lv_pmos w=0.26u l=0.13u
X29 xdt_0_qb xdt_0_q VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u
X30 xdt_1_q VSS BL1 VSS sg13_lv_nmos w=0.22u l=0.13u
X31 BLB1 VSS xdt_1_qb VSS sg13_lv_nmos w=0.22u l=0.13u
X32 xdt_1_q xdt_1_qb VSS VSS sg13_lv_nmos w=0.5u l=0.18u
X33 VSS xdt_1_q xdt_1_qb VSS sg13_lv_nmos w=0.5u l=0.18u
X34 VDDA xdt_1_qb xdt_1_q VDDA sg13_lv_pmos w=0.26u l=0.13u
X35 xdt_1_qb xdt_1_q VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u
Cw0 BL0 VSS 2f
Cw1 BL0 x0_0_q 0.5f
Cw2 BL0 x1_0_q 0.25f
Cw3 BL0 BL1 0.125f
Cw4 x0_0_q x0_0_qb 0.3f
Cw5 x0_0_q VSS 0.2f
Cw6 VDDA VSS 10f
Cw7 x0_0_qb VDDA 0.7f
Cw8 WL0 x0_1_q 0.4f
Cw9 WL1 x1_1_qb 1.5e-16
Cw10 xdt_0_q BLB0 60a
Cw11 x1_0_q x1_0_qb 0.33f
.ends array
