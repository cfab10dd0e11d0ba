* bailrail wake from retention to the first correct read, critical row and column
.include supplies.inc
.include ../macro/bailrail_crit.spice
.include stim/wake.inc

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail_crit

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(sleep) v(xdut.vdda) v(xdut.vddp) v(vdd)
.tran 1n {t_stop} 0 20n

* SLEEP pin to the last Q bit within 10 % of its rail
* Row 15 holds the inverse checkerboard, so the odd bits rise on the first read.
.meas tran t_pin when v(sleep)='vsup/2' fall=1
.meas tran t_q1 when v(q1)='0.9*vsup' rise=1
.meas tran t_q3 when v(q3)='0.9*vsup' rise=1
.meas tran t_q5 when v(q5)='0.9*vsup' rise=1
.meas tran t_q7 when v(q7)='0.9*vsup' rise=1
.meas tran t_q9 when v(q9)='0.9*vsup' rise=1
.meas tran t_q11 when v(q11)='0.9*vsup' rise=1
.meas tran t_q13 when v(q13)='0.9*vsup' rise=1
.meas tran t_q15 when v(q15)='0.9*vsup' rise=1
.meas tran t_wake_ns param='(max(max(max(t_q1,t_q3),max(t_q5,t_q7)),max(max(t_q9,t_q11),max(t_q13,t_q15)))-t_pin)*1e9'

* rails at the first edge after the request
.meas tran t_edge1 when v(clk)='vsup/2' rise=1 td=t_pin
.meas tran vdda_edge1_pc find par('100*v(xdut.vdda)/v(vdd)') at=t_edge1
.meas tran vddp_edge1_pc find par('100*v(xdut.vddp)/v(vdd)') at=t_edge1
.end
