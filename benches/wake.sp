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

* SLEEP pin to the time from which every Q bit of the first read is within 10 % of its rail
* Row 15 holds the inverse checkerboard, so the odd bits read 1. Q shows the amplifiers' stale
* latches once ISO falls, a cycle before the read, so we wait for the summed distance from the
* expected word to fall below 10 % of the supply after the edge that takes the read.
.meas tran t_pin when v(sleep)='vsup/2' fall=1
.meas tran t_valid when par('v(q0)+v(q2)+v(q4)+v(q6)+v(q8)+v(q10)+v(q12)+v(q14)+8*vsup-v(q1)-v(q3)-v(q5)-v(q7)-v(q9)-v(q11)-v(q13)-v(q15)')='0.1*vsup' fall=1 td={t_request+20n}
.meas tran t_wake_ns param='(t_valid-t_pin)*1e9'

* rails at the edge after the one that takes the request
.meas tran vdda_edge1_pc find par('100*v(xdut.vdda)/v(vdd)') at={t_request+10n}
.meas tran vddp_edge1_pc find par('100*v(xdut.vddp)/v(vdd)') at={t_request+10n}
.end
