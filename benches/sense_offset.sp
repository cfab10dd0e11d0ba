* bailrail sense amplifier input offset, bisection within one mismatch sample
.include ../cells/senseamp.spice
.include ../cells/precharge.spice

.param vsup={vdd}
.param vin=0
.param split=0.15

* The common mode is that of a read at the smallest split, with the high line at VDDA and the low
* line a split below. The search spans +-150 mV about it.
.param vbl={vsup-(split-vin)/2}
.param vblb={vsup-(split+vin)/2}

* supplies behind 2 ohm
VSUP sup_src 0 {vsup}
RSUP sup_src sup 2
VIDD sup vdd 0
VIDP sup vddp 0

* Bitlines are held through 100 kohm, so they settle at the operating point and float through the
* decision like the macro's, taking the amplifier's kickback on their own capacitance.
VBL bl_src 0 {vbl}
RBL bl_src bl 100k
VBLB blb_src 0 {vblb}
RBLB blb_src blb 100k

* column 15 as extracted (wire, 16 access devices and two dummies), 18.2 fF a line near VDDA
XCBL bl 0 cparasitic c=18.2f
XCBLB blb 0 cparasitic c=18.2f
XPRE bl blb pre_n vdd precharge
RPRE vdd pre_n 1k

* SAE through a two-stage driver, 100 ps edge at 1 ns
VSAE sae_src 0 PWL(0 0 1n 0 1.1n {vsup})
RSAE sae_src sae_a 1k
XSD1P sae_b sae_a vdd vdd sg13_lv_pmos w=1u l=0.13u
XSD1N sae_b sae_a 0 0 sg13_lv_nmos w=0.5u l=0.13u
XSD2P sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XSD2N sae sae_b 0 0 sg13_lv_nmos w=1u l=0.13u
XCSAE sae 0 cparasitic c=9f

VISO iso_src 0 0
RISO iso_src iso 1k

XSA bl blb sae iso q vddp vdd 0 senseamp
CQ q 0 10f

.save v(xsa.outl) v(xsa.outr) v(vdd)

* BL above BLB pulls outl low, so a positive decision is a read of BL high. The search keeps
* [low, high] with a BLB read at low and a BL read at high. Each step reads the outputs at the end
* of its run rather than through meas, whose lines would print as figures.
.control
set low = -0.15
set high = 0.15

alterparam vin = $low
reset
tran 5p 3n
let rail = v(vdd)[length(time)-1]
set rail = "$&rail"
let decision = v(xsa.outr)[length(time)-1] - v(xsa.outl)[length(time)-1]
if decision > -0.5*$rail
  echo sense_offset: no BLB read at a split of $low V
  quit 1
end

alterparam vin = $high
reset
tran 5p 3n
let decision = v(xsa.outr)[length(time)-1] - v(xsa.outl)[length(time)-1]
if decision < 0.5*$rail
  echo sense_offset: no BL read at a split of $high V
  quit 1
end

repeat 13
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vin = $middle
  reset
  tran 5p 3n
  let decision = v(xsa.outr)[length(time)-1] - v(xsa.outl)[length(time)-1]
  if abs(decision) < 0.5*$rail
    echo sense_offset: unresolved at a split of $middle V
    quit 1
  end
  if decision > 0
    set high = $middle
  else
    set low = $middle
  end
end

let offset_mv = 500*($low + $high)
let offset_neg_mv = -offset_mv
let step_mv = 1000*($high - $low)
print offset_mv offset_neg_mv step_mv
.endc
.end
