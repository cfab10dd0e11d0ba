* bailrail sense amplifier kickback on column 15 and VDDP charge per fire
.include ../cells/senseamp.spice
.include ../cells/precharge.spice
.include ../build/crit/array_crit.spice

.param vsup={vdd}
.param split=0.15
.param side=1
.param vin={side*split}

* supplies behind 2 ohm, one ammeter on the amplifier's VDDP and one on the strobe's
VSUP sup_src 0 {vsup}
RSUP sup_src sup 2
VIDD sup vdd 0
VIDP sup vddp 0
VIDS sup vddp_strobe 0

* column 15 of the extracted array with every wordline low, the other columns at VDDA
XARR vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd blb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 array_crit

* Every kept cell holds a checkerboard. Left to the operating point they sit metastable and flip
* within the first nanosecond, which couples tens of millivolts into the floating pair.
.ic v(xarr.x0_15_q)={vsup} v(xarr.x0_15_qb)=0 v(xarr.x1_15_q)=0 v(xarr.x1_15_qb)={vsup} v(xarr.x2_15_q)={vsup} v(xarr.x2_15_qb)=0
.ic v(xarr.x3_15_q)=0 v(xarr.x3_15_qb)={vsup} v(xarr.x4_15_q)={vsup} v(xarr.x4_15_qb)=0 v(xarr.x5_15_q)=0 v(xarr.x5_15_qb)={vsup}
.ic v(xarr.x6_15_q)={vsup} v(xarr.x6_15_qb)=0 v(xarr.x7_15_q)=0 v(xarr.x7_15_qb)={vsup} v(xarr.x8_15_q)={vsup} v(xarr.x8_15_qb)=0
.ic v(xarr.x9_15_q)=0 v(xarr.x9_15_qb)={vsup} v(xarr.x10_15_q)={vsup} v(xarr.x10_15_qb)=0 v(xarr.x11_15_q)=0 v(xarr.x11_15_qb)={vsup}
.ic v(xarr.x12_15_q)={vsup} v(xarr.x12_15_qb)=0 v(xarr.x13_15_q)=0 v(xarr.x13_15_qb)={vsup} v(xarr.x14_15_q)={vsup} v(xarr.x14_15_qb)=0
.ic v(xarr.x15_15_q)=0 v(xarr.x15_15_qb)={vsup} v(xarr.x15_0_q)={vsup} v(xarr.x15_0_qb)=0 v(xarr.x15_1_q)=0 v(xarr.x15_1_qb)={vsup}
.ic v(xarr.x15_2_q)={vsup} v(xarr.x15_2_qb)=0 v(xarr.x15_3_q)=0 v(xarr.x15_3_qb)={vsup} v(xarr.x15_4_q)={vsup} v(xarr.x15_4_qb)=0
.ic v(xarr.x15_5_q)=0 v(xarr.x15_5_qb)={vsup} v(xarr.x15_6_q)={vsup} v(xarr.x15_6_qb)=0 v(xarr.x15_7_q)=0 v(xarr.x15_7_qb)={vsup}
.ic v(xarr.x15_8_q)={vsup} v(xarr.x15_8_qb)=0 v(xarr.x15_9_q)=0 v(xarr.x15_9_qb)={vsup} v(xarr.x15_10_q)={vsup} v(xarr.x15_10_qb)=0
.ic v(xarr.x15_11_q)=0 v(xarr.x15_11_qb)={vsup} v(xarr.x15_12_q)={vsup} v(xarr.x15_12_qb)=0 v(xarr.x15_13_q)=0 v(xarr.x15_13_qb)={vsup}
.ic v(xarr.x15_14_q)={vsup} v(xarr.x15_14_qb)=0
XPRE bl blb pre_n vdd precharge
RPRE vdd pre_n 1k

* The pair floats from the start, as it does once the read wordline has closed. The high line sits at
* VDDA and the low line a split below.
.ic v(bl)={vsup-(split-vin)/2} v(blb)={vsup-(split+vin)/2}

* SAE from the macro's strobe, loaded by 15 other amplifiers and the line
VSAE sae_src 0 PWL(0 0 1n 0 1.1n {vsup} 3n {vsup} 3.1n 0)
RSAE sae_src sae_in 1k
XSTS sae_in sae vddp_strobe 0 senseamp_strobe
XLD1 sae vddp_strobe 0 senseamp_load
XLD2 sae vddp_strobe 0 senseamp_load
XLD3 sae vddp_strobe 0 senseamp_load
XLD4 sae vddp_strobe 0 senseamp_load
XLD5 sae vddp_strobe 0 senseamp_load
XLD6 sae vddp_strobe 0 senseamp_load
XLD7 sae vddp_strobe 0 senseamp_load
XLD8 sae vddp_strobe 0 senseamp_load
XLD9 sae vddp_strobe 0 senseamp_load
XLD10 sae vddp_strobe 0 senseamp_load
XLD11 sae vddp_strobe 0 senseamp_load
XLD12 sae vddp_strobe 0 senseamp_load
XLD13 sae vddp_strobe 0 senseamp_load
XLD14 sae vddp_strobe 0 senseamp_load
XLD15 sae vddp_strobe 0 senseamp_load
XWSAE sae 0 cparasitic c=13.7f

VISO iso_src 0 0
RISO iso_src iso 1k

XSA bl blb sae iso q vddp vdd 0 senseamp
XCQ q 0 cparasitic c=10f

.save v(vdd) v(bl) v(blb) v(sae) v(xsa.outl) v(xsa.outr) i(vidp) i(vids)

* Kickback is the split lost from SAE leaving the low rail (10 % of VDDP) to the decision, taken when
* the StrongARM's outputs are 10 % of VDDP apart. From there the latch regenerates on its own, and
* the lines are still kicked, but no longer read. Each polarity is read once. The charge is taken
* over the whole strobe, reset included.
.control
let kickback = vector(2)
let resolve = vector(2)
let charge = vector(2)
let strobe = vector(2)
let index = 0
foreach side 1 -1
  alterparam side = $side
  reset
  tran 2p 5n
  let rail = v(vdd)[0]
  let low = 0.1*rail
  let half = 0.5*rail
  set low = "$&low"
  set half = "$&half"
  let along = $side*(v(bl) - v(blb))
  let apart = $side*(v(xsa.outr) - v(xsa.outl))
  meas tran t_start when v(sae)=$low rise=1
  meas tran t_half when v(sae)=$half rise=1
  meas tran t_decide when apart=$low rise=1
  meas tran t_apart when apart=$half rise=1
  meas tran split_start find along at=t_start
  meas tran split_decide find along at=t_decide
  meas tran q_amp integ i(vidp) from=0.5n to=5n
  meas tran q_strobe integ i(vids) from=0.5n to=5n
  let kickback[index] = 1000*(split_start - split_decide)
  let resolve[index] = 1e12*(t_apart - t_half)
  let charge[index] = 1e15*q_amp
  let strobe[index] = 1e15*q_strobe
  let index = index + 1
end
let kickback_mv = vecmax(kickback)
let resolve_ps = vecmax(resolve)
let q_fire_fc = vecmax(charge)
let q_strobe_fc = vecmax(strobe)
print kickback_mv resolve_ps q_fire_fc q_strobe_fc
.endc
.end
