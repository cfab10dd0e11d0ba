* array, 2 x 2 with a replica column of one replica cell and one dummy, written by hand in the
* extraction's form
.subckt array BL0 BL1 BLB0 BLB1 WL0 WL1 RBL WLR VDDA VSS
X0 x0_0_q WL0 BL0 VSS sg13_lv_nmos w=0.22u l=0.13u
X1 BLB0 WL0 x0_0_qb VSS sg13_lv_nmos w=0.22u l=0.13u
X2 x0_0_q x0_0_qb VSS VSS sg13_lv_nmos w=0.5u l=0.18u
X3 VSS x0_0_q x0_0_qb VSS sg13_lv_nmos w=0.5u l=0.18u
X4 VDDA x0_0_qb x0_0_q VDDA sg13_lv_pmos w=0.26u l=0.13u
X5 x0_0_qb x0_0_q VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u
X6 x0_1_q WL0 BL1 VSS sg13_lv_nmos w=0.22u l=0.13u
X7 BLB1 WL0 x0_1_qb VSS sg13_lv_nmos w=0.22u l=0.13u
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
X24 xdl_0_q WLR RBL VSS sg13_lv_nmos w=0.22u l=0.13u
X25 VSS VDDA xdl_0_q VSS sg13_lv_nmos w=0.5u l=0.18u
X26 VDDA xdl_0_q VSS VSS sg13_lv_nmos w=0.5u l=0.18u
X27 VDDA VDDA xdl_0_q VDDA sg13_lv_pmos w=0.26u l=0.13u
X28 VDDA xdl_0_q VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u
X29 VDDA WLR VDDA VSS sg13_lv_nmos w=0.22u l=0.13u
X30 xdl_1_q VSS RBL VSS sg13_lv_nmos w=0.22u l=0.13u
X31 VDDA VSS xdl_1_qb VSS sg13_lv_nmos w=0.22u l=0.13u
X32 xdl_1_q xdl_1_qb VSS VSS sg13_lv_nmos w=0.5u l=0.18u
X33 VSS xdl_1_q xdl_1_qb VSS sg13_lv_nmos w=0.5u l=0.18u
X34 VDDA xdl_1_qb xdl_1_q VDDA sg13_lv_pmos w=0.26u l=0.13u
X35 xdl_1_qb xdl_1_q VDDA VDDA sg13_lv_pmos w=0.26u l=0.13u
Cw0 RBL VSS 1.5f
Cw1 RBL xdl_0_q 0.2f
Cw2 RBL xdl_1_q 0.1f
Cw3 WLR VSS 0.8f
Cw4 BL0 VSS 2f
.ends array
