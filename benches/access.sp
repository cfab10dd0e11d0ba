* bailrail read access, critical row and column
.include supplies.inc
.include ../macro/bailrail_crit.spice
.include stim/access.inc

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail_crit

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(clk) v(xdut.pre_n) v(xdut.xsa15.setl) v(xdut.xsa15.setr) v(xdut.bl15) v(xdut.blb15)
.tran 1n {t_stop} 0 20n

* Row 15 flips from the inverse pattern to the pattern on the first read (even bits rise) and back
* on the second, so every Q bit moves in both directions.
.meas tran t_clk1 when v(clk)='vsup/2' rise=1 td={t_first-1n}
.meas tran t_clk2 when v(clk)='vsup/2' rise=1 td={t_second-1n}
.meas tran a_q0 when v(q0)='0.9*vsup' rise=1 td={t_first}
.meas tran b_q0 when v(q0)='0.1*vsup' fall=1 td={t_second}
.meas tran a_q1 when v(q1)='0.1*vsup' fall=1 td={t_first}
.meas tran b_q1 when v(q1)='0.9*vsup' rise=1 td={t_second}
.meas tran a_q2 when v(q2)='0.9*vsup' rise=1 td={t_first}
.meas tran b_q2 when v(q2)='0.1*vsup' fall=1 td={t_second}
.meas tran a_q3 when v(q3)='0.1*vsup' fall=1 td={t_first}
.meas tran b_q3 when v(q3)='0.9*vsup' rise=1 td={t_second}
.meas tran a_q4 when v(q4)='0.9*vsup' rise=1 td={t_first}
.meas tran b_q4 when v(q4)='0.1*vsup' fall=1 td={t_second}
.meas tran a_q5 when v(q5)='0.1*vsup' fall=1 td={t_first}
.meas tran b_q5 when v(q5)='0.9*vsup' rise=1 td={t_second}
.meas tran a_q6 when v(q6)='0.9*vsup' rise=1 td={t_first}
.meas tran b_q6 when v(q6)='0.1*vsup' fall=1 td={t_second}
.meas tran a_q7 when v(q7)='0.1*vsup' fall=1 td={t_first}
.meas tran b_q7 when v(q7)='0.9*vsup' rise=1 td={t_second}
.meas tran a_q8 when v(q8)='0.9*vsup' rise=1 td={t_first}
.meas tran b_q8 when v(q8)='0.1*vsup' fall=1 td={t_second}
.meas tran a_q9 when v(q9)='0.1*vsup' fall=1 td={t_first}
.meas tran b_q9 when v(q9)='0.9*vsup' rise=1 td={t_second}
.meas tran a_q10 when v(q10)='0.9*vsup' rise=1 td={t_first}
.meas tran b_q10 when v(q10)='0.1*vsup' fall=1 td={t_second}
.meas tran a_q11 when v(q11)='0.1*vsup' fall=1 td={t_first}
.meas tran b_q11 when v(q11)='0.9*vsup' rise=1 td={t_second}
.meas tran a_q12 when v(q12)='0.9*vsup' rise=1 td={t_first}
.meas tran b_q12 when v(q12)='0.1*vsup' fall=1 td={t_second}
.meas tran a_q13 when v(q13)='0.1*vsup' fall=1 td={t_first}
.meas tran b_q13 when v(q13)='0.9*vsup' rise=1 td={t_second}
.meas tran a_q14 when v(q14)='0.9*vsup' rise=1 td={t_first}
.meas tran b_q14 when v(q14)='0.1*vsup' fall=1 td={t_second}
.meas tran a_q15 when v(q15)='0.1*vsup' fall=1 td={t_first}
.meas tran b_q15 when v(q15)='0.9*vsup' rise=1 td={t_second}
.meas tran t_access_first_ns param='(max(max(max(max(a_q0,a_q1),max(a_q2,a_q3)),max(max(a_q4,a_q5),max(a_q6,a_q7))),max(max(max(a_q8,a_q9),max(a_q10,a_q11)),max(max(a_q12,a_q13),max(a_q14,a_q15))))-t_clk1)*1e9'
.meas tran t_access_second_ns param='(max(max(max(max(b_q0,b_q1),max(b_q2,b_q3)),max(max(b_q4,b_q5),max(b_q6,b_q7))),max(max(max(b_q8,b_q9),max(b_q10,b_q11)),max(max(b_q12,b_q13),max(b_q14,b_q15))))-t_clk2)*1e9'
.meas tran t_access_ns param='max(t_access_first_ns,t_access_second_ns)'

* precharge margin at column 15: amplifier resolved (one buffered output up) to PRE_N falling
.meas tran t_resolve when par('v(xdut.xsa15.setl)+v(xdut.xsa15.setr)')='vsup/2' rise=1 td={t_first+4n}
.meas tran t_precharge when v(xdut.pre_n)='vsup/2' fall=1 td={t_first+5n}
.meas tran precharge_margin_ns param='(t_precharge-t_resolve)*1e9'

* undriven bitline of column 15 during the two writes, from the rising edge to WDEN falling
.meas tran bl_undriven_first min par('max(v(xdut.bl15),v(xdut.blb15))') from={t_first-10n} to={t_first-5n}
.meas tran bl_undriven_second min par('max(v(xdut.bl15),v(xdut.blb15))') from={t_second-10n} to={t_second-5n}
.meas tran bl_undriven_min_mv param='min(bl_undriven_first,bl_undriven_second)*1e3'
.end
