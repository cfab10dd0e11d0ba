* macro supplies and loads, shared by the macro benches

* 1.2 V rail behind 2 ohm, shared by VDD and VDDL through an ammeter each
* The 1 nF is the board's decoupling at the pins, outside the ammeters. Without it the headers'
* inrush on a wake stopped ngspice on a timestep too small at this node.
VSUP sup_src 0 {vsup}
RSUP sup_src sup 2
CSUP sup 0 1n
VIDD sup VDD 0
VIDDL sup VDDL 0

* retention rail behind 50 ohm, 100 pF on chip
VRETSRC vret_src 0 {vret}
VIRET vret_src vret_amp 0
RRET vret_amp VRET 50
CRET VRET 0 100p

* output loads
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
CQ4 Q4 0 10f
CQ5 Q5 0 10f
CQ6 Q6 0 10f
CQ7 Q7 0 10f
CQ8 Q8 0 10f
CQ9 Q9 0 10f
CQ10 Q10 0 10f
CQ11 Q11 0 10f
CQ12 Q12 0 10f
CQ13 Q13 0 10f
CQ14 Q14 0 10f
CQ15 Q15 0 10f
CREADY READY 0 10f
