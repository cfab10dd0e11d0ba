* bailrail active power, alternating checkerboard write and read, full array
.include supplies.inc
.include ../macro/bailrail.spice
.include stim/active.inc

* Truncation error allowed at three times ngspice's default, which cuts the run by a third. The
* first wake after reset stopped at this setting in some runs of the other macro benches.
.option trtol=21

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(sup) i(vidd) i(viddl) v(vret_src) i(viret)
.tran 1n {t_stop} 0 20n

* Power over four write and read pairs, each write flipping its row, as the source voltage times the
* average pin current (the 2 ohm drop is left out, under 0.2 %). The controller's VDDL is left out,
* and a retention pin that sinks current counts as zero.
.meas tran i_vdd avg i(vidd) from={t_start} to={t_end}
.meas tran i_vret avg i(viret) from={t_start} to={t_end}
.meas tran i_vddl avg i(viddl) from={t_start} to={t_end}
.meas tran p_vdd param='vsup*i_vdd'
.meas tran p_vret param='vret*i_vret'
.meas tran p_vddl param='vsup*i_vddl'
.meas tran p_active_uw param='(p_vdd+max(p_vret,0))*1e6'
.meas tran p_ctrl_uw param='p_vddl*1e6'
.end
