* bailrail bitline split at column 15 when SAE fires, critical row and column
.include supplies.inc
.include ../macro/bailrail_crit.spice
.include stim/access.inc

.param vsup={vdd}
.param vret=0.55
.param pat=0

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail_crit

.save v(xdut.bl15) v(xdut.blb15) v(xdut.sae) v(clk) v(q15)
.tran 1n {t_stop} 0 20n

* Row 15 holds the pattern at the first marked read (bit 15 reads 0, BL falls) and its inverse at
* the second (BLB falls). Each split is taken the way the cell drives it, at SAE's half-rail
* crossing at the columns. The measures avoid par(), whose helper sources stalled the ss_cold run on
* node sup.
.meas tran t_sae_first when v(xdut.sae)='vsup/2' rise=1 td={t_first}
.meas tran t_sae_second when v(xdut.sae)='vsup/2' rise=1 td={t_second}
.meas tran bl_first find v(xdut.bl15) when v(xdut.sae)='vsup/2' rise=1 td={t_first}
.meas tran blb_first find v(xdut.blb15) when v(xdut.sae)='vsup/2' rise=1 td={t_first}
.meas tran bl_second find v(xdut.bl15) when v(xdut.sae)='vsup/2' rise=1 td={t_second}
.meas tran blb_second find v(xdut.blb15) when v(xdut.sae)='vsup/2' rise=1 td={t_second}
.meas tran split_first_mv param='(blb_first-bl_first)*1000'
.meas tran split_second_mv param='(bl_second-blb_second)*1000'
.meas tran split_mv param='min(split_first_mv,split_second_mv)'

* clock edge to SAE, for the record
.meas tran t_clk_sae_ns param='(t_sae_first-t_first)*1e9-5'
.end
