* bailrail checkerboard through write, retention and wake, critical row and column
.include supplies.inc
.include ../macro/bailrail_crit.spice
.include stim/pattern_crit.inc

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail_crit

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.vdda) v(vret) v(clk) v(vdd) v(xdut.pre_n) v(xdut.xsa15.setl) v(xdut.xsa15.setr)
.tran 1n {t_stop} 0 20n

* retention rail reached before the wake
.meas tran vdda_end find v(xdut.vdda) at={t_wake-30n}
.meas tran vret_end find v(vret) at={t_wake-30n}
.meas tran vdda_hold_mv param='(vdda_end-vret_end)*1000'

* VDDA above VDD anywhere in the run
.meas tran vdda_over_vdd_mv max par('(v(xdut.vdda)-v(vdd))*1000')

* Q hold after the sleep edge: Q holds row 15's word, eight ones, until ISO pulls it low. The sum
* over the bits, in units of VDD, crosses 7.9 no later than the first bit falls by a tenth.
.meas tran t_sleep_edge when v(clk)='vsup/2' rise=1 td={t_sleep-1n}
.meas tran t_q_leaves when par('(v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+v(q13)+v(q14)+v(q15))/v(vdd)')=7.9 fall=1 td={t_sleep-1n}
.meas tran q_hold_sleep_ns param='(t_q_leaves-t_sleep_edge)*1e9'

* precharge margin at column 15 on the read of row 15: amplifier resolved (one buffered output up)
* to PRE_N falling
.meas tran t_resolve when par('v(xdut.xsa15.setl)+v(xdut.xsa15.setr)')='vsup/2' rise=1 td={t_last+4n}
.meas tran t_precharge when v(xdut.pre_n)='vsup/2' fall=1 td={t_last+5n}
.meas tran precharge_margin_ns param='(t_precharge-t_resolve)*1e9'
.end
