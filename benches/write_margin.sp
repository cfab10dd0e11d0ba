write margin of one bitcell, wordline trip point on both sides
.include ../cells/bitcell.spice

.param vdd=1.2

* Write 0 into Q on the first ramp, then 0 into QB on the second. Each ramp takes 2 us, which
* puts the trip points within 0.5 mV of those of a ramp five times slower.
vdda vdda 0 {vdd}
vwl wl 0 pwl(0 0 20n 0 2020n {vdd} 2040n 0 2100n 0 4100n {vdd})
vbl bl 0 pwl(0 0 2050n 0 2060n {vdd})
vblb blb 0 pwl(0 {vdd} 2050n {vdd} 2060n 0)
xcell bl blb wl vdda 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.tran 0.1n 4100n 0 1n

* trip points
.meas tran supply find v(vdda) at=10n
.meas tran wl_trip_q find v(wl) when v(xcell.q)=v(xcell.qb) from=20n to=2020n
.meas tran wl_trip_qb find v(wl) when v(xcell.qb)=v(xcell.q) from=2100n to=4100n

* A side that never flips fails its measure, and the margins resting on it fail with it.
.meas tran margin_q_mv param='1000*(supply-wl_trip_q)'
.meas tran margin_qb_mv param='1000*(supply-wl_trip_qb)'
.meas tran margin_mv param='min(margin_q_mv,margin_qb_mv)'

.end
