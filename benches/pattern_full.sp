* bailrail checkerboard through write, retention and wake, full array
.include supplies.inc
.include ../macro/bailrail.spice
.include stim/pattern_full.inc

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.vdda) v(vret) v(clk) v(vdd)
.tran 1n {t_stop} 0 20n

.csparam t_hold_end={t_wake-30n}

* The run itself is in the .control block of the stimulus.
.control
* retention rail reached before the wake
meas tran vdda_end find v(xdut.vdda) at=$&t_hold_end
meas tran vret_end find v(vret) at=$&t_hold_end
let vdda_hold_mv = (vdda_end-vret_end)*1000
print vdda_hold_mv

* VDDA above VDD anywhere in the run
let vdda_over = (v(xdut.vdda)-v(vdd))*1000
meas tran vdda_over_vdd_mv max vdda_over

wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.vdda) v(vret)

* quit ends the batch run here, so the transient is not run a second time
quit
.endc
.end
