* bailrail supply current by block, active program on the full array
* The top is macro/bailrail.spice with a 0 V source on every rail pin of every instance, written into
* build/power by benches/power_breakdown.tcl (make power-breakdown). Apart from those ammeters and a
* 1 Pohm tie on each supply pin, the netlist and the stimulus are those of the active bench.

* KLU ran the metered tops more than five times slower than the plain ones, so this deck takes the
* sparse solver.
.option sparse

.include supplies.inc
.include ../build/power/bailrail_metered.spice
.include stim/active.inc
.include ../build/power/meters.inc

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save i(vidd) i(viddl) i(viret)
.tran 1n {t_stop} 0 20n

* one write (its row flips) and the read that follows, each from rising edge to rising edge, and the
* write's first nanosecond, where the precharge devices turn off as the write stacks turn on
.csparam t_write=100n
.csparam t_write_end=110n
.csparam t_read=110n
.csparam t_read_end=120n
.csparam t_edge=99.9n
.csparam t_edge_end=100.9n

.control
meas tran write_i_vdd avg i(vidd) from=$&t_write to=$&t_write_end
meas tran read_i_vdd avg i(vidd) from=$&t_read to=$&t_read_end
quit
.endc
.end
