* headers: array rail VDDA from VDD or VRET, periphery rail VDDP from VDD, controller rail VDDC from VDDL
.subckt headers VDD VDDL VRET VDDA VDDP VDDC RET PON VSS

* HA, sized for the 0.3 mA precharge peak, long L against off-current
XHA VDDA ha_gate VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8

* HR, only the array's retention current plus the entry discharge into VRET
* Its well stays on VDD, so HR works with about 0.65 V of reverse body bias in retention.
XHR VDDA hr_gate VRET VDD sg13_lv_pmos w=2u l=0.5u

* HP, sized to recharge VDDP and its decoupling from 0 V on wake
XHP VDDP hp_gate VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4

* VDDP decoupling, 4 x 0.49 pF
XCP1 VDDP VSS cap_cmim w=18u l=18u
XCP2 VDDP VSS cap_cmim w=18u l=18u
XCP3 VDDP VSS cap_cmim w=18u l=18u
XCP4 VDDP VSS cap_cmim w=18u l=18u

* HC, the gated controller's rail, switched with HP from the same gate
* Long L keeps its off-current small, and the width keeps the controller's average current (about
* 0.1 mA) under a 30 mV drop, with its decoupling taking the edges.
XHC VDDC hp_gate VDDL VDDL sg13_lv_pmos w=16u l=0.5u ng=4

* VDDC decoupling, 4 x 0.49 pF
XCC1 VDDC VSS cap_cmim w=18u l=18u
XCC2 VDDC VSS cap_cmim w=18u l=18u
XCC3 VDDC VSS cap_cmim w=18u l=18u
XCC4 VDDC VSS cap_cmim w=18u l=18u

* rail discharge in retention
* VDDP and VDDC are pulled to VSS rather than left to drift, so retention current is steady within
* a microsecond instead of the tens of milliseconds a floating rail takes at ss_cold.
XDP VDDP RET VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XDC VDDC RET VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* VDDA decoupling, 4 x 0.49 pF
* The amplifiers' restore kicks the bitlines, and through precharge VDDA, by about 60 fC, and HA's
* gate couples into VDDA as it turns off; without it VDDA rose over 100 mV above VDD.
XCA1 VDDA VSS cap_cmim w=18u l=18u
XCA2 VDDA VSS cap_cmim w=18u l=18u
XCA3 VDDA VSS cap_cmim w=18u l=18u
XCA4 VDDA VSS cap_cmim w=18u l=18u

* HP and HC driver
XPNP hp_gate PON VDD VDD sg13_lv_pmos w=1u l=0.13u
XPNN hp_gate PON VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* RET inverter, its PMOS leaks in retention so it is kept small
XRIP ret_n RET VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XRIN ret_n RET VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* break-before-make, each NAND watches the other header's gate
* The sensing inverters trip high (about 0.7 V) and the NAND that turns a header on is slow,
* so a header's gate is well inside its rail before the other one starts to move.

* ha_gate = NAND(ret_n, hr_s), strong pull-up turns HA off fast, weaker pull-down
XAPR ha_gate ret_n VDD VDD sg13_lv_pmos w=2u l=0.13u
XAPG ha_gate hr_s  VDD VDD sg13_lv_pmos w=2u l=0.13u
XANR ha_gate ret_n ha_mid VSS sg13_lv_nmos w=1u l=0.13u
XANG ha_mid  hr_s  VSS VSS sg13_lv_nmos w=1u l=0.13u

* hr_gate = NAND(RET, ha_s), small, slow to turn HR on
XRPR hr_gate RET  VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XRPG hr_gate ha_s VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XRNR hr_gate RET  hr_mid VSS sg13_lv_nmos w=0.3u l=1u
XRNG hr_mid  ha_s VSS VSS sg13_lv_nmos w=0.3u l=1u

* ha_gate sense, high trip
XHSP ha_sn ha_gate VDD VDD sg13_lv_pmos w=1u l=0.2u
XHSN1 ha_sn ha_gate ha_s1 VSS sg13_lv_nmos w=0.15u l=0.13u
XHSN2 ha_s1 ha_gate ha_s2 VSS sg13_lv_nmos w=0.15u l=0.13u
XHSN3 ha_s2 ha_gate VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHBP ha_s ha_sn VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XHBN ha_s ha_sn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* hr_gate sense, high trip
XRSP hr_sn hr_gate VDD VDD sg13_lv_pmos w=2u l=0.13u
XRSN1 hr_sn hr_gate hr_s1 VSS sg13_lv_nmos w=0.15u l=0.13u
XRSN2 hr_s1 hr_gate hr_s2 VSS sg13_lv_nmos w=0.15u l=0.13u
XRSN3 hr_s2 hr_gate VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XRBP hr_s hr_sn VDD VDD sg13_lv_pmos w=0.3u l=0.2u
XRBN hr_s hr_sn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends headers
