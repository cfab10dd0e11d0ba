* bailrail checkerboard through write, retention and wake, full array
.include supplies.inc
.include ../macro/bailrail.spice
.include stim/pattern_full.inc

* Truncation error allowed at three times ngspice's default, which cuts the run by a third. The
* first wake after reset stopped at this setting in some runs of the other macro benches.
.option trtol=21

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.vdda) v(vret) v(clk) v(vdd)
.tran 1n {t_stop} 0 20n

* retention rail reached before the wake
.meas tran vdda_end find v(xdut.vdda) at={t_wake-30n}
.meas tran vret_end find v(vret) at={t_wake-30n}
.meas tran vdda_hold_mv param='(vdda_end-vret_end)*1000'

.control
* quit ends the batch run here, so the transient is not run a second time
run

* VDDA above VDD anywhere in the run
* It is taken here, since a .meas on par() finds no vector once .control runs the analysis.
let vdda_over = (v(xdut.vdda)-v(vdd))*1000
meas tran vdda_over_vdd_mv max vdda_over

wrdata waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.vdda) v(vret)
quit
.endc
.end
