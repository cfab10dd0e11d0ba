* bailrail read with the clock held high, critical row and column
.include supplies.inc
.include ../macro/bailrail_crit.spice
.include stim/clock_high.inc

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail_crit

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(clk) v(xdut.sae) v(xdut.wl15) v(xdut.bl15) v(xdut.blb15)
.tran 1n {t_stop} 0 20n

* Column 15 holds 1 in row 15 and 0 in every other row (the inverse at pat 1), so after the wordline
* closes the high bitline of each read faces 15 cells that pull it down. The split is taken as the
* cell drives it, once when WL15 falls and once when SAE starts to rise (10 % of the rail), so the
* droop is the float's loss before the amplifier's own kickback.
.meas tran split_close_first_mv find par('(v(xdut.bl15)-v(xdut.blb15))*(1-2*pat)*1e3') when v(xdut.wl15)='vsup/2' fall=1 td={t_first}
.meas tran split_first_mv find par('(v(xdut.bl15)-v(xdut.blb15))*(1-2*pat)*1e3') when v(xdut.sae)='0.1*vsup' rise=1 td={t_first}
.meas tran split_close_held_mv find par('(v(xdut.bl15)-v(xdut.blb15))*(1-2*pat)*1e3') when v(xdut.wl15)='vsup/2' fall=1 td={t_second}
.meas tran split_held_mv find par('(v(xdut.bl15)-v(xdut.blb15))*(1-2*pat)*1e3') when v(xdut.sae)='0.1*vsup' rise=1 td={t_second}
.meas tran droop_first_mv param='split_close_first_mv-split_first_mv'
.meas tran droop_held_mv param='split_close_held_mv-split_held_mv'
.meas tran t_wl_first when v(xdut.wl15)='vsup/2' rise=1 td={t_first}
.meas tran t_wl_first_end when v(xdut.wl15)='vsup/2' fall=1 td={t_first}
.meas tran wl_first_ns param='(t_wl_first_end-t_wl_first)*1e9'
.end
