* bailrail retention and idle power, full array
.include supplies.inc
.include ../macro/bailrail.spice
.include stim/retention.inc

* Idle is defined at 1.2 V at every corner, so this bench holds its own supply there.
.param vsup=1.2
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail

.save v(vdd) v(sup) i(vidd) i(viddl) v(vret_src) i(viret) v(vret) v(xdut.vdda) v(xdut.vddp) v(xdut.vddc)
.save @n.xdut.xhdr.xha.nsg13_lv_pmos[ids] @n.xdut.xhdr.xhp.nsg13_lv_pmos[ids] @n.xdut.xhdr.xhc.nsg13_lv_pmos[ids]
.save @n.xdut.xsa0.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa1.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa2.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa3.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa4.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa5.xqpi.nsg13_lv_pmos[ids]
.save @n.xdut.xsa6.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa7.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa8.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa9.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa10.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa11.xqpi.nsg13_lv_pmos[ids]
.save @n.xdut.xsa12.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa13.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa14.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsa15.xqpi.nsg13_lv_pmos[ids] @n.xdut.xsar.xqpi.nsg13_lv_pmos[ids]
.tran 1n {t_stop} 0 200u

* windows: idle with the clock stopped low, and the last tenth of the 20 ms retention hold
.param idle_from={t_idle+100n}
.param idle_to={t_idle+290n}
.param hold_from={t_sleep+(t_stop-t_sleep)*0.9}
.param hold_to={t_stop-20n}
.param decade_from={t_sleep+(t_stop-t_sleep)*0.1}

* idle power at 1.2 V, controller included
* Power is the source voltage times the average pin current. The 2 ohm drop is left out (well under
* 0.1 %), because a product of node voltage and current can overflow during the operating point's
* gmin stepping and void the run.
.meas tran ii_vdd avg i(vidd) from={idle_from} to={idle_to}
.meas tran ii_vddl avg i(viddl) from={idle_from} to={idle_to}
.meas tran ii_vret avg i(viret) from={idle_from} to={idle_to}
.meas tran pi_vdd param='vsup*ii_vdd'
.meas tran pi_vddl param='vsup*ii_vddl'
.meas tran pi_vret param='vret*ii_vret'
.meas tran i_vret_awake_na param='ii_vret*1e9'

* retention power
.meas tran ir_vdd avg i(vidd) from={hold_from} to={hold_to}
.meas tran ir_vddl avg i(viddl) from={hold_from} to={hold_to}
.meas tran ir_vret avg i(viret) from={hold_from} to={hold_to}
.meas tran pr_vdd param='vsup*ir_vdd'
.meas tran pr_vddl param='vsup*ir_vddl'
.meas tran pr_vret param='vret*ir_vret'
.meas tran i_vret_na param='ir_vret*1e9'
.meas tran i_vdd_na param='ir_vdd*1e9'
.meas tran i_ha avg @n.xdut.xhdr.xha.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_ha_na param='-i_ha*1e9'
.meas tran i_hp avg @n.xdut.xhdr.xhp.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_hp_na param='-i_hp*1e9'
.meas tran i_hc avg @n.xdut.xhdr.xhc.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_hc_na param='-i_hc*1e9'
.meas tran i_vddl_na param='ir_vddl*1e9'
* the 17 output stages on VDD (Q and DONE), through their ISO devices
.meas tran i_q_xsa0 avg @n.xdut.xsa0.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa1 avg @n.xdut.xsa1.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa2 avg @n.xdut.xsa2.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa3 avg @n.xdut.xsa3.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa4 avg @n.xdut.xsa4.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa5 avg @n.xdut.xsa5.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa6 avg @n.xdut.xsa6.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa7 avg @n.xdut.xsa7.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa8 avg @n.xdut.xsa8.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa9 avg @n.xdut.xsa9.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa10 avg @n.xdut.xsa10.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa11 avg @n.xdut.xsa11.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa12 avg @n.xdut.xsa12.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa13 avg @n.xdut.xsa13.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa14 avg @n.xdut.xsa14.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsa15 avg @n.xdut.xsa15.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_xsar avg @n.xdut.xsar.xqpi.nsg13_lv_pmos[ids] from={hold_from} to={hold_to}
.meas tran i_q_na param='-(i_q_xsa0+i_q_xsa1+i_q_xsa2+i_q_xsa3+i_q_xsa4+i_q_xsa5+i_q_xsa6+i_q_xsa7+i_q_xsa8+i_q_xsa9+i_q_xsa10+i_q_xsa11+i_q_xsa12+i_q_xsa13+i_q_xsa14+i_q_xsa15+i_q_xsar)*1e9'

* A pin that sinks current counts as zero.
.meas tran p_idle_nw param='(pi_vdd+pi_vddl+max(pi_vret,0))*1e9'
.meas tran p_ret_nw param='(pr_vdd+pr_vddl+max(pr_vret,0))*1e9'
.meas tran ratio_pct param='100*p_ret_nw/p_idle_nw'
.meas tran ratio_without_vddl_pct param='100*(pr_vdd+max(pr_vret,0))/(pi_vdd+max(pi_vret,0))'

* VDDP and VDDC are discharged in retention; their drift over the last decade shows they have settled.
.meas tran vddp_decade find v(xdut.vddp) at={decade_from}
.meas tran vddp_end find v(xdut.vddp) at={hold_to}
.meas tran vddp_mv param='vddp_end*1000'
.meas tran vddp_drift_mv param='abs(vddp_end-vddp_decade)*1000'
.meas tran vddc_decade find v(xdut.vddc) at={decade_from}
.meas tran vddc_end find v(xdut.vddc) at={hold_to}
.meas tran vddc_mv param='vddc_end*1000'
.meas tran vddc_drift_mv param='abs(vddc_end-vddc_decade)*1000'
.meas tran vdda_mv find par('v(xdut.vdda)*1000') at={hold_to}
.meas tran vdda_over_vdd_mv max par('(v(xdut.vdda)-v(vdd))*1000')

* entry: charge returned into VRET and its peak
.meas tran q_return integ par('min(i(viret),0)') from={t_sleep} to={t_sleep+20u}
.meas tran q_return_pc param='-q_return*1e12'
.meas tran vret_peak_mv max par('v(vret)*1000') from={t_sleep} to={t_sleep+20u}
.end
