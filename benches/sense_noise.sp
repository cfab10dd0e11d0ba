* bailrail sense amplifier input-referred noise and input capacitance
.include ../cells/senseamp.spice

* KLU gives wrong results in .noise, so this deck uses the sparse solver throughout.
.option sparse

.param vsup={vdd}
.param split=0.15
.param rhold=1e12

* supplies behind 2 ohm
VSUP sup_src 0 {vsup}
RSUP sup_src sup 2
VIDD sup vdd 0
VIDP sup vddp 0

* Both bitlines sit at the common mode of the smallest split. VBL is the noise input, so the noise is
* the amplifier's own and leaves out the bitlines' kT/C.
VBL bl 0 dc {vsup-split/2} ac 1
VBLB blb 0 dc {vsup-split/2}

* SAE through a two-stage driver; high at the operating point, a 100 ps edge at 0.5 ns in the transient
VSAE sae_src 0 dc {vsup} pwl(0 0 0.5n 0 0.6n {vsup})
RSAE sae_src sae_a 1k
XSD1P sae_b sae_a vdd vdd sg13_lv_pmos w=1u l=0.13u
XSD1N sae_b sae_a 0 0 sg13_lv_nmos w=0.5u l=0.13u
XSD2P sae sae_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XSD2N sae sae_b 0 0 sg13_lv_nmos w=1u l=0.13u
XCSAE sae 0 cparasitic c=9f

VISO iso_src 0 0
RISO iso_src iso 1k

XSA bl blb sae iso q vddp vdd 0 senseamp
XCQ q 0 cparasitic c=10f

* Output holds. For the noise analysis the StrongARM's outputs are held at VDDP through 1 ohm, so the
* input pair integrates its current as it does before the latch regenerates, and the voltage across
* the holds is the difference of the two drain currents. They are noiseless and open (1 Tohm) in the
* transient.
RHL xsa.outl vddp {rhold} noisy=0
RHR xsa.outr vddp {rhold} noisy=0

.control
* integration time, balanced inputs, from SAE at half rail until the outputs' common mode is 0.3 V
* below VDDP, about where the PMOS latch turns on
tran 2p 2n
let rail = v(vdd)[0]
let half = 0.5*rail
let knee = rail - 0.3
set half = "$&half"
set knee = "$&knee"
let common = (v(xsa.outl) + v(xsa.outr))/2
meas tran t_half when v(sae)=$half rise=1
meas tran t_knee when common=$knee fall=1
let t_integrate_ps = 1e12*(t_knee - t_half)
let bandwidth = 1/(2*(t_knee - t_half))
set bandwidth = "$&bandwidth"
print t_integrate_ps

* input capacitance while the bitlines develop their split (SAE low), then at the decision
alter vsae dc=0
ac lin 1 1meg 1meg
let c_read_ff = -1e15*imag(i(vbl))/(2*pi*1meg)
print c_read_ff
alterparam rhold=1
reset
ac lin 1 1meg 1meg
let c_fire_ff = -1e15*imag(i(vbl))/(2*pi*1meg)
print c_fire_ff

* Input-referred noise from 1 Hz to the integration window's noise bandwidth, 1/(2 T). The sweep runs
* past it, and the spectrum is integrated up to its last point below and then out to the bandwidth,
* because the sweep's own total stops on a grid point.
let beyond = 2*$bandwidth
set beyond = "$&beyond"
noise v(xsa.outl, xsa.outr) vbl dec 20 1 $beyond
setplot previous
let density = inoise_spectrum^2
let area = integ(density)
let inside = frequency le $bandwidth
let last = vecmax(frequency*inside)
let at_last = frequency eq last
let total = vecmax(area*at_last) + vecmax(density*at_last)*($bandwidth - last)
let noise_uv = 1e6*sqrt(total)
print noise_uv
.endc
.end
