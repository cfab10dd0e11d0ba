* bailrail active power, alternating checkerboard write and read, full array
.include supplies.inc
.include ../macro/bailrail.spice
.include stim/active.inc

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(sup) i(vidd) i(viddl) v(vret_src) i(viret)
.tran 1n {t_stop} 0 20n

.csparam v_supply={vsup}
.csparam v_retention={vret}
.csparam t_from={t_start}
.csparam t_to={t_end}

* The run itself is in the .control block of the stimulus.
.control
* Power over four write and read pairs, each write flipping its row, as the source voltage times the
* average pin current (the 2 ohm drop is left out, under 0.2 %). The controller's VDDL is left out,
* and a retention pin that sinks current counts as zero.
meas tran i_vdd avg i(vidd) from=$&t_from to=$&t_to
meas tran i_vret avg i(viret) from=$&t_from to=$&t_to
meas tran i_vddl avg i(viddl) from=$&t_from to=$&t_to
let p_vdd = v_supply*i_vdd
let p_vret = v_retention*i_vret
let p_vddl = v_supply*i_vddl
let p_vret_drawn = p_vret
if p_vret < 0
  let p_vret_drawn = 0
end
let p_active_uw = (p_vdd+p_vret_drawn)*1e6
let p_ctrl_uw = p_vddl*1e6
print p_vdd
print p_vret
print p_vddl
print p_active_uw
print p_ctrl_uw
quit
.endc
.end
