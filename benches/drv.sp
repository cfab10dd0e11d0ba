data-retention voltage of one bitcell, hold SNM over a falling rail
.include ../cells/bitcell.spice

* hold bias, the rail set by the loop below
vdda vdda 0 0.5
vbl bl 0 0.5
vblb blb 0 0.5
vwl wl 0 0
xcell bl blb wl vdda 0 bitcell

* forcing as in hold_snm.sp
vforceq forceq 0 0
rforceq forceq xcell.q 1m
vforceqb forceqb 0 0
rforceqb forceqb xcell.qb 1e15

.control
set wr_singlescale

* rail from 500 mV down to 30 mV in 10 mV steps
let level = 50
while level >= 3
  let rail = level/100
  let step = rail/400
  alter vdda dc = $&rail
  alter vbl dc = $&rail
  alter vblb dc = $&rail

  alter rforceq 1m
  alter rforceqb 1e15
  dc vforceq 0 $&rail $&step
  wrdata drv_q.dat v(xcell.qb) v(vdda)

  alter rforceq 1e15
  alter rforceqb 1m
  dc vforceqb 0 $&rail $&step
  wrdata drv_qb.dat v(xcell.q) v(vdda)

  * The first step overwrites what an earlier run left, later steps append.
  set appendwrite
  let level = level - 1
end
.endc

.end
