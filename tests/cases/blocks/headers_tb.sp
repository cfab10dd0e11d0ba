headers testbench: retention leakage, wake, active loads, entry
.include ../../../cells/headers.spice

.param vdd=1.2 vret=0.55
.option method=gear reltol=1e-4

* VDD behind 2 ohm, VRET behind 50 ohm with 100 pF on chip
VSUP sup 0 {vdd}
RSUP sup vdd 2
VRS vrs 0 {vret}
RVR vrs vret 50
XCVR vret 0 cap_cmim w=258u l=258u
VIRET vret vret_hdr 0

* array rail, 1 pF and a 256-cell leakage stand-in of about 9 nA at 0.55 V
XCA vdda 0 cparasitic c=1p
RLKA vdda 0 60meg

* periphery and controller rail leakage
RLKP vddp 0 10meg
RLKC vddc 0 10meg

* start in retention, wake at 1 us, sleep again at 1.15 us
VRET_IN ret_in 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 1.15u 0 1.1502u {vdd})
RRET ret_in ret 1k
VPON_IN pon_in 0 pwl(0 0 1u 0 1.0002u {vdd} 1.15u {vdd} 1.1502u 0)
RPON pon_in pon 1k

* ten active cycles from 1.02 us
* VDDA gives 0.45 pC to the bitline precharge and VDDP 0.3 pC (30 uA average) each 10 ns
IPRE vdda 0 pulse(0 0.3m 1.02u 1.5n 1.5n 1p 10n 10)
IPER vddp 0 pulse(0 0.6m 1.02u 0.5n 0.5n 1p 10n 10)
ICTL vddc 0 pulse(0 0.6m 1.02u 0.5n 0.5n 1p 10n 10)

XHDR vdd vdd vret_hdr vdda vddp vddc ret pon 0 headers

.ic v(vdda)={vret} v(vddp)=0 v(vddc)=0 v(xhdr.ha_gate)={vdd} v(xhdr.hr_gate)=0 v(xhdr.hp_gate)={vdd} v(xhdr.ret_n)=0
+ v(xhdr.ha_s)={vdd} v(xhdr.hr_s)=0

.save v(vdda) v(vddp) v(vddc) v(vret) v(ret) v(pon) v(xhdr.ha_gate) v(xhdr.hr_gate) i(viret)
.save @n.xhdr.xha.nsg13_lv_pmos[ids] @n.xhdr.xhr.nsg13_lv_pmos[ids] @n.xhdr.xhp.nsg13_lv_pmos[ids] @n.xhdr.xhc.nsg13_lv_pmos[ids]
.tran 0.1n 3.5u

* A header counts as on once its gate is 250 mV inside its source rail. For HR on entry that
* source is VDDA at VDD, which is the strict case.
.meas tran gap_wake TRIG v(xhdr.hr_gate) VAL={vdd-0.25} RISE=1 TD=0.99u TARG v(xhdr.ha_gate) VAL={vdd-0.25} FALL=1 TD=0.99u
.meas tran gap_entry TRIG v(xhdr.ha_gate) VAL={vdd-0.25} RISE=1 TD=1.14u TARG v(xhdr.hr_gate) VAL={vdd-0.25} FALL=1 TD=1.14u

* wake, from the control pin at 50 % to 2 % of VDD
.meas tran t_wake_vdda TRIG v(ret) VAL={vdd/2} FALL=1 TD=0.99u TARG v(vdda) VAL={0.98*vdd} RISE=1 TD=0.99u
.meas tran t_wake_vddp TRIG v(pon) VAL={vdd/2} RISE=1 TD=0.99u TARG v(vddp) VAL={0.98*vdd} RISE=1 TD=0.99u
.meas tran t_wake_vddc TRIG v(pon) VAL={vdd/2} RISE=1 TD=0.99u TARG v(vddc) VAL={0.98*vdd} RISE=1 TD=0.99u

* active loads
.meas tran vdda_min MIN v(vdda) FROM=1.02u TO=1.12u
.meas tran vddp_min MIN v(vddp) FROM=1.02u TO=1.12u
.meas tran vddc_min MIN v(vddc) FROM=1.02u TO=1.12u
.meas tran vdda_before_edge FIND v(vdda) AT=1.1199u
.meas tran vddp_before_edge FIND v(vddp) AT=1.1199u
.meas tran vddc_before_edge FIND v(vddc) AT=1.1199u

.control
run
let iha = abs(@n.xhdr.xha.nsg13_lv_pmos[ids])
let ihr = abs(@n.xhdr.xhr.nsg13_lv_pmos[ids])
let ihp = abs(@n.xhdr.xhp.nsg13_lv_pmos[ids])
let ihc = abs(@n.xhdr.xhc.nsg13_lv_pmos[ids])
let shoot = (iha + ihr - abs(iha - ihr)) / 2
meas tran i_ha_off AVG iha FROM=0.8u TO=1u
meas tran i_hp_off AVG ihp FROM=0.8u TO=1u
meas tran i_hc_off AVG ihc FROM=0.8u TO=1u
meas tran i_hr_ret AVG ihr FROM=0.8u TO=1u
meas tran i_ha_ret_end AVG iha FROM=3.3u TO=3.5u
meas tran shoot_wake MAX shoot FROM=0.999u TO=1.02u
meas tran shoot_entry MAX shoot FROM=1.149u TO=1.2u

* retention settles on VRET, and the entry charge goes back into VRET
let vdda_over_vret = v(vdda) - v(vret)
let i_into_vret = -i(viret)
meas tran vdda_above_vret FIND vdda_over_vret AT=3.5u
meas tran q_return INTEG i_into_vret FROM=1.15u TO=3.5u
.endc

.end
