read SNM of one bitcell at the active supply, wordline open
.include ../cells/bitcell.spice

.param vdd=1.2
.csparam rail={vdd}

* read bias, bitlines precharged to the cell supply
vdda vdda 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl vdda 0 bitcell

* Q and QB are forced in turn through a series resistor switched between 1 mohm and 1e15 ohm.
* Both sweeps then see the same instance, with its own mismatch, and the idle one passes about 1 fA.
vforceq forceq 0 0
rforceq forceq xcell.q 1m
vforceqb forceqb 0 0
rforceqb forceqb xcell.qb 1e15

.control
let step = rail/1000

* sweep Q, read QB
dc vforceq 0 $&rail $&step
wrdata snm_q.dat v(xcell.qb)

* sweep QB, read Q
alter rforceq 1e15
alter rforceqb 1m
dc vforceqb 0 $&rail $&step
wrdata snm_qb.dat v(xcell.q)
.endc

.end
