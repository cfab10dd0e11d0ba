senseamp testbench: small and full splits, both polarities, ISO and collapsed VDDP
.include ../../../cells/senseamp.spice

.param vdd=1.2 rread=3meg rfull=2k
.option method=gear reltol=1e-4

* supplies behind 2 ohm, ammeter on the amplifier's VDD
VSUP sup 0 {vdd}
RSUP sup vdd 2
VIDD vdd vdd_sa 0
VSUPA supa 0 {vdd}
RSUPA supa vdda 2

* VDDP through a bench header, pulled to VSS once the header is off, as the headers block does in
* retention. Left to 10 Mohm of periphery leakage, the header's own off-current held VDDP at 0.11 to
* 0.25 V at ff and sf, 85 C.
VPOFF poff_in 0 pwl(0 0 61n 0 61.2n {vdd})
RPOFF poff_in poff 1k
XHDR vddp_h poff vdd vdd sg13_lv_pmos w=10u l=0.13u
VIDP vddp_h vddp 0
XCDP vddp 0 cparasitic c=20f
RLKP vddp 0 10meg
XDP vddp poff 0 0 sg13_lv_nmos w=0.3u l=0.5u

* bitlines, 20 fF each, precharged from VDDA
XCBL bl 0 cparasitic c=20f
XCBLB blb 0 cparasitic c=20f
XPBL bl pre_n vdda vdda sg13_lv_pmos w=1u l=0.13u
XPBLB blb pre_n vdda vdda sg13_lv_pmos w=1u l=0.13u
XPEQ bl pre_n blb vdda sg13_lv_pmos w=0.5u l=0.13u

* cell-like pull-downs, rread gives about 50 mV in 4.3 ns
XSWL bl_s wsl 0 0 sg13_lv_nmos w=0.5u l=0.13u
RSWL bl bl_s {rread}
XSWR blb_s wsr 0 0 sg13_lv_nmos w=0.5u l=0.13u
RSWR blb blb_s {rread}
XFWL bl_f wfl 0 0 sg13_lv_nmos w=1u l=0.13u
RFWL bl bl_f {rfull}
XFWR blb_f wfr 0 0 sg13_lv_nmos w=1u l=0.13u
RFWR blb blb_f {rfull}

* controls, 200 ps edges behind 1 kohm, clock edges at 10, 20, 30 and 40 ns
* SAE falls at the rising edge and PRE_N rises 0.4 ns later, so the reset kickback of the
* StrongARM lands on bitlines still held by precharge. Precharge restarts 7 ns after the edge,
* while SAE is still high, so the latch must hold against bitlines going back to VDDA.
VPRE pre_in 0 pulse(0 {vdd} 10.4n 0.2n 0.2n 6.4n 10n 5)
RPRE pre_in pre_n 1k
VWSL wsl_in 0 pwl(0 0 10.5n 0 10.7n {vdd} 15n {vdd} 15.2n 0)
RWSL wsl_in wsl 1k
VWSR wsr_in 0 pwl(0 0 20.5n 0 20.7n {vdd} 25n {vdd} 25.2n 0)
RWSR wsr_in wsr 1k
VWFL wfl_in 0 pwl(0 0 30.5n 0 30.7n {vdd} 35n {vdd} 35.2n 0)
RWFL wfl_in wfl 1k
VWFR wfr_in 0 pwl(0 0 40.5n 0 40.7n {vdd} 45n {vdd} 45.2n 0)
RWFR wfr_in wfr 1k
VISO iso_in 0 pwl(0 0 52n 0 52.2n {vdd} 56n {vdd} 56.2n 0 60n 0 60.2n {vdd})
RISO iso_in iso 1k

* SAE through a two-stage driver on the 1.2 V rail, high from the falling clock edge to the next rise
VSAE sae_in 0 pulse(0 {vdd} 14.9n 0.2n 0.2n 4.8n 10n 4)
RSAE sae_in sae_a 1k
XSD1P sae_b sae_a vdd vdd sg13_lv_pmos w=1u l=0.13u
XSD1N sae_b sae_a 0 0 sg13_lv_nmos w=0.5u l=0.13u
XSD2P sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XSD2N sae sae_b 0 0 sg13_lv_nmos w=1u l=0.13u

XSA bl blb sae iso q vddp vdd_sa 0 senseamp

* Q into 10 fF and a pin
XCQ q 0 cparasitic c=12f

* latch starts at Q = 1, so the first read must flip it
.ic v(xsa.hold)={vdd} v(xsa.holdb)=0 v(q)={vdd}

.save v(bl) v(blb) v(sae) v(iso) v(q) v(vddp) v(xsa.outl) v(xsa.outr) i(vidd) i(vidp)
.tran 5p 3u 0 0.5n

* splits at SAE
.meas tran split_small_bl FIND par('v(blb)-v(bl)') AT=15n
.meas tran split_small_blb FIND par('v(bl)-v(blb)') AT=25n
.meas tran split_full_bl FIND par('v(blb)-v(bl)') AT=35n
.meas tran split_full_blb FIND par('v(bl)-v(blb)') AT=45n

* resolution, SAE at 50 % to the StrongARM outputs 600 mV apart the right way
.meas tran tres_small_bl TRIG v(sae) VAL={vdd/2} RISE=1 TD=14n TARG par('v(xsa.outl)-v(xsa.outr)') VAL={vdd/2} RISE=1 TD=14n
.meas tran tres_small_blb TRIG v(sae) VAL={vdd/2} RISE=1 TD=24n TARG par('v(xsa.outr)-v(xsa.outl)') VAL={vdd/2} RISE=1 TD=24n
.meas tran tres_full_bl TRIG v(sae) VAL={vdd/2} RISE=1 TD=34n TARG par('v(xsa.outl)-v(xsa.outr)') VAL={vdd/2} RISE=1 TD=34n
.meas tran tres_full_blb TRIG v(sae) VAL={vdd/2} RISE=1 TD=44n TARG par('v(xsa.outr)-v(xsa.outl)') VAL={vdd/2} RISE=1 TD=44n

* SAE to Q
.meas tran tq_small_bl TRIG v(sae) VAL={vdd/2} RISE=1 TD=14n TARG v(q) VAL={vdd/2} FALL=1 TD=14n
.meas tran tq_small_blb TRIG v(sae) VAL={vdd/2} RISE=1 TD=24n TARG v(q) VAL={vdd/2} RISE=1 TD=24n

* VDDP charge of one read, strobe to the next strobe, at a small split and at a full one
.meas tran q_vddp_small INTEG i(vidp) FROM=14n TO=24n
.meas tran q_vddp_read INTEG i(vidp) FROM=34n TO=44n

* Q before SAE falls and again after precharge, just before the next strobe
.meas tran q_small_bl FIND v(q) AT=19.5n
.meas tran q_small_bl_held FIND v(q) AT=24.5n
.meas tran q_small_blb FIND v(q) AT=29.5n
.meas tran q_small_blb_held FIND v(q) AT=34.5n
.meas tran q_full_bl FIND v(q) AT=39.5n
.meas tran q_full_bl_held FIND v(q) AT=44.5n
.meas tran q_full_blb FIND v(q) AT=49.5n

* ISO forces Q low, then releases it
.meas tran q_iso FIND v(q) AT=55.5n
.meas tran q_iso_released FIND v(q) AT=59.5n

* collapsed VDDP with ISO high
.meas tran vddp_off FIND v(vddp) AT=3u
.meas tran q_off_max MAX v(q) FROM=61n TO=3u
.meas tran i_vdd_off AVG i(vidd) FROM=2.5u TO=3u

.end
