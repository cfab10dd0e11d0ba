* bailrail power-up in either supply order, critical row and column
.include ../macro/bailrail_crit.spice

* order 0 ramps VRET first and VDD second, order 1 the other way round
.param vsup={vdd}
.param vret=0.55
.param order=0

* schedule, s
.param t_first=1u t_second=16u ramp_vdd=10u ramp_vret=5u
.param t_vdd={order < 0.5 ? t_second : t_first}
.param t_vret={order < 0.5 ? t_first : t_second}
.param t_release=34u t_stop=36u

* VDD and VDDL are one supply behind 2 ohm, with an ammeter each
VSUP sup_src 0 PWL(0 0 {t_vdd} 0 {t_vdd+ramp_vdd} {vsup})
RSUP sup_src sup 2
VIDD sup VDD 0
VIDDL sup VDDL 0

* retention rail behind 50 ohm, 100 pF on chip
* The array's cells sit on VDDA, which follows VRET through HR in reset, so they pick their state
* on this ramp. It is drawn as 50 straight pieces, 100 ns each, so that ngspice takes short steps
* after each corner. On one straight piece the steps grew to the 100 ns maximum, and the implicit
* integrator held a cell that its mismatch left near balance on the unstable midpoint, drawing
* crowbar current through HR (doc/power_up.md).
VRETSRC vret_src 0 PWL(
+ 0 0 {t_vret} 0 {t_vret+1*ramp_vret/50} {1*vret/50} {t_vret+2*ramp_vret/50} {2*vret/50}
+ {t_vret+3*ramp_vret/50} {3*vret/50} {t_vret+4*ramp_vret/50} {4*vret/50} {t_vret+5*ramp_vret/50} {5*vret/50} {t_vret+6*ramp_vret/50} {6*vret/50}
+ {t_vret+7*ramp_vret/50} {7*vret/50} {t_vret+8*ramp_vret/50} {8*vret/50} {t_vret+9*ramp_vret/50} {9*vret/50} {t_vret+10*ramp_vret/50} {10*vret/50}
+ {t_vret+11*ramp_vret/50} {11*vret/50} {t_vret+12*ramp_vret/50} {12*vret/50} {t_vret+13*ramp_vret/50} {13*vret/50} {t_vret+14*ramp_vret/50} {14*vret/50}
+ {t_vret+15*ramp_vret/50} {15*vret/50} {t_vret+16*ramp_vret/50} {16*vret/50} {t_vret+17*ramp_vret/50} {17*vret/50} {t_vret+18*ramp_vret/50} {18*vret/50}
+ {t_vret+19*ramp_vret/50} {19*vret/50} {t_vret+20*ramp_vret/50} {20*vret/50} {t_vret+21*ramp_vret/50} {21*vret/50} {t_vret+22*ramp_vret/50} {22*vret/50}
+ {t_vret+23*ramp_vret/50} {23*vret/50} {t_vret+24*ramp_vret/50} {24*vret/50} {t_vret+25*ramp_vret/50} {25*vret/50} {t_vret+26*ramp_vret/50} {26*vret/50}
+ {t_vret+27*ramp_vret/50} {27*vret/50} {t_vret+28*ramp_vret/50} {28*vret/50} {t_vret+29*ramp_vret/50} {29*vret/50} {t_vret+30*ramp_vret/50} {30*vret/50}
+ {t_vret+31*ramp_vret/50} {31*vret/50} {t_vret+32*ramp_vret/50} {32*vret/50} {t_vret+33*ramp_vret/50} {33*vret/50} {t_vret+34*ramp_vret/50} {34*vret/50}
+ {t_vret+35*ramp_vret/50} {35*vret/50} {t_vret+36*ramp_vret/50} {36*vret/50} {t_vret+37*ramp_vret/50} {37*vret/50} {t_vret+38*ramp_vret/50} {38*vret/50}
+ {t_vret+39*ramp_vret/50} {39*vret/50} {t_vret+40*ramp_vret/50} {40*vret/50} {t_vret+41*ramp_vret/50} {41*vret/50} {t_vret+42*ramp_vret/50} {42*vret/50}
+ {t_vret+43*ramp_vret/50} {43*vret/50} {t_vret+44*ramp_vret/50} {44*vret/50} {t_vret+45*ramp_vret/50} {45*vret/50} {t_vret+46*ramp_vret/50} {46*vret/50}
+ {t_vret+47*ramp_vret/50} {47*vret/50} {t_vret+48*ramp_vret/50} {48*vret/50} {t_vret+49*ramp_vret/50} {49*vret/50} {t_vret+50*ramp_vret/50} {50*vret/50})
VIRET vret_src vret_amp 0
RRET vret_amp VRET 50
CRET VRET 0 100p

* RST_N held low until both supplies are up, then released with the clock stopped
VRST rst_src 0 PWL(0 0 {t_release} 0 {t_release+0.2n} {vsup})
RRST rst_src RST_N 1k

* an unpowered master holds the clock and every other input low
VCLK clk_src 0 0
RCLK clk_src CLK 200
VLOW low_src 0 0
RCE low_src CE 1k
RWE low_src WE 1k
RSLEEP low_src SLEEP 1k
RA0 low_src A0 1k
RA1 low_src A1 1k
RA2 low_src A2 1k
RA3 low_src A3 1k
RD0 low_src D0 1k
RD1 low_src D1 1k
RD2 low_src D2 1k
RD3 low_src D3 1k
RD4 low_src D4 1k
RD5 low_src D5 1k
RD6 low_src D6 1k
RD7 low_src D7 1k
RD8 low_src D8 1k
RD9 low_src D9 1k
RD10 low_src D10 1k
RD11 low_src D11 1k
RD12 low_src D12 1k
RD13 low_src D13 1k
RD14 low_src D14 1k
RD15 low_src D15 1k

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

XDUT CLK RST_N CE WE SLEEP A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VDDL VRET 0 bailrail_crit

.save v(vdd) v(vret) i(vidd) i(viddl) i(viret) v(xdut.vdda) v(xdut.vddp) v(xdut.vddc) v(xdut.ret) v(xdut.pon)
.save v(xdut.xhdr.ha_gate) v(xdut.xhdr.hr_gate) v(ready)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save @n.xdut.xhdr.xhr.nsg13_lv_pmos[ibe]
.tran 10n {t_stop} 0 100n

* settled windows: the first supply alone, both up with RST_N low, and after the release
.param alone_from={t_second-2u} alone_to={t_second}
.param reset_from={t_release-2u} reset_to={t_release}
.param released_from={t_stop-1u} released_to={t_stop}

* pin currents, signed into the macro, so a negative figure is a pin that sinks
.meas tran i_vdd_peak_ua max par('i(vidd)*1e6') from=0 to={t_stop}
.meas tran i_vdd_sink_peak_ua min par('i(vidd)*1e6') from=0 to={t_stop}
.meas tran i_vddl_peak_ua max par('i(viddl)*1e6') from=0 to={t_stop}
.meas tran i_vddl_sink_peak_ua min par('i(viddl)*1e6') from=0 to={t_stop}
.meas tran i_vret_peak_ua max par('i(viret)*1e6') from=0 to={t_stop}
.meas tran i_vret_sink_peak_ua min par('i(viret)*1e6') from=0 to={t_stop}

.meas tran i_vdd_alone_ua avg par('i(vidd)*1e6') from={alone_from} to={alone_to}
.meas tran i_vddl_alone_ua avg par('i(viddl)*1e6') from={alone_from} to={alone_to}
.meas tran i_vret_alone_ua avg par('i(viret)*1e6') from={alone_from} to={alone_to}
.meas tran i_vdd_reset_ua avg par('i(vidd)*1e6') from={reset_from} to={reset_to}
.meas tran i_vddl_reset_ua avg par('i(viddl)*1e6') from={reset_from} to={reset_to}
.meas tran i_vret_reset_ua avg par('i(viret)*1e6') from={reset_from} to={reset_to}
.meas tran i_vdd_released_ua avg par('i(vidd)*1e6') from={released_from} to={released_to}
.meas tran i_vddl_released_ua avg par('i(viddl)*1e6') from={released_from} to={released_to}
.meas tran i_vret_released_ua avg par('i(viret)*1e6') from={released_from} to={released_to}

* Edges on RST_N push tens of microamperes back into VDDL for a few hundred picoseconds, which the
* rail's decoupling takes, so the sink that counts is the settled one.
.meas tran sink_alone_ua param='max(max(-i_vdd_alone_ua,-i_vddl_alone_ua),max(-i_vret_alone_ua,0))'
.meas tran sink_reset_ua param='max(max(-i_vdd_reset_ua,-i_vddl_reset_ua),max(-i_vret_reset_ua,0))'
.meas tran sink_released_ua param='max(max(-i_vdd_released_ua,-i_vddl_released_ua),max(-i_vret_released_ua,0))'
.meas tran i_sink_ua param='max(max(sink_alone_ua,sink_reset_ua),sink_released_ua)'

* HR's well current, positive when the junction from VRET or VDDA into the VDD well conducts
* forward (the PSP model's ibe is the current out of the body terminal)
.meas tran i_hr_well max @n.xdut.xhdr.xhr.nsg13_lv_pmos[ibe] from=0 to={t_stop}
.meas tran i_hr_well_na param='i_hr_well*1e9'
.meas tran i_hr_well_alone avg @n.xdut.xhdr.xhr.nsg13_lv_pmos[ibe] from={alone_from} to={alone_to}
.meas tran i_hr_well_alone_na param='i_hr_well_alone*1e9'

* charge returned into VRET over the whole run, against the 100 pF decoupling
.meas tran q_vret integ par('min(i(viret),0)') from=0 to={t_stop}
.meas tran q_into_vret_pc param='-q_vret*1e12'
.meas tran vret_peak_mv max par('v(vret)*1000') from=0 to={t_stop}

* reset state: HA off and HR on, VDDA on VRET, VDDP and VDDC discharged, Q and READY low
.meas tran vdda_off_vret_mv find par('abs(v(xdut.vdda)-v(vret))*1000') at={t_release}
.meas tran vddp_mv find par('v(xdut.vddp)*1000') at={t_release}
.meas tran vddc_mv find par('v(xdut.vddc)*1000') at={t_release}
.meas tran ret_v find v(xdut.ret) at={t_release}
.meas tran pon_v find v(xdut.pon) at={t_release}
.meas tran ha_gate_v find v(xdut.xhdr.ha_gate) at={t_release}
.meas tran hr_gate_v find v(xdut.xhdr.hr_gate) at={t_release}
.meas tran q_sum_v find par('v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+v(q13)+v(q14)+v(q15)') at={t_release}
.meas tran ready_v find v(ready) at={t_release}
.meas tran reset_misses param='(vdda_off_vret_mv > 10 ? 1 : 0) + (vddp_mv > 50 ? 1 : 0) + (vddc_mv > 50 ? 1 : 0)
+ + (ret_v < 0.9*vsup ? 1 : 0) + (pon_v > 0.1*vsup ? 1 : 0) + (ha_gate_v < 0.9*vsup ? 1 : 0) + (hr_gate_v > 0.1*vsup ? 1 : 0)
+ + (q_sum_v > 0.1*vsup ? 1 : 0) + (ready_v > 0.1*vsup ? 1 : 0)'

* the same after RST_N rises with the clock stopped
.meas tran vdda_off_vret_end_mv find par('abs(v(xdut.vdda)-v(vret))*1000') at={t_stop}
.meas tran vddp_end_mv find par('v(xdut.vddp)*1000') at={t_stop}
.meas tran vddc_end_mv find par('v(xdut.vddc)*1000') at={t_stop}
.meas tran ret_end_v find v(xdut.ret) at={t_stop}
.meas tran pon_end_v find v(xdut.pon) at={t_stop}
.meas tran ha_gate_end_v find v(xdut.xhdr.ha_gate) at={t_stop}
.meas tran hr_gate_end_v find v(xdut.xhdr.hr_gate) at={t_stop}
.meas tran q_sum_end_v find par('v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+v(q13)+v(q14)+v(q15)') at={t_stop}
.meas tran ready_end_v find v(ready) at={t_stop}
.meas tran released_misses param='(vdda_off_vret_end_mv > 10 ? 1 : 0) + (vddp_end_mv > 50 ? 1 : 0) + (vddc_end_mv > 50 ? 1 : 0)
+ + (ret_end_v < 0.9*vsup ? 1 : 0) + (pon_end_v > 0.1*vsup ? 1 : 0) + (ha_gate_end_v < 0.9*vsup ? 1 : 0) + (hr_gate_end_v > 0.1*vsup ? 1 : 0)
+ + (q_sum_end_v > 0.1*vsup ? 1 : 0) + (ready_end_v > 0.1*vsup ? 1 : 0)'
.meas tran state_misses param='reset_misses+released_misses'
.end
