bitline and wordline capacitance of the array, by small-signal admittance
.include ../cells/bitcell.spice
.include ../build/layout/array.spice

* VDDA behind 2 ohm; bitlines precharged to it and wordlines low, each behind 50 ohm
vsup sup 0 {vdd}
rsup sup vdda 2
vbl0 bl0_src 0 {vdd} ac 1
rbl0 bl0_src bl0 50
vblb0 blb0_src 0 {vdd} ac 0
rblb0 blb0_src blb0 50
vwl0 wl0_src 0 0 ac 0
rwl0 wl0_src wl0 50
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rbl wlr vdda 0 array
vrbl rbl vdda 0
vwlr wlr 0 0
vbl1 bl1 vdda 0
vbl2 bl2 vdda 0
vbl3 bl3 vdda 0
vbl4 bl4 vdda 0
vbl5 bl5 vdda 0
vbl6 bl6 vdda 0
vbl7 bl7 vdda 0
vbl8 bl8 vdda 0
vbl9 bl9 vdda 0
vbl10 bl10 vdda 0
vbl11 bl11 vdda 0
vbl12 bl12 vdda 0
vbl13 bl13 vdda 0
vbl14 bl14 vdda 0
vbl15 bl15 vdda 0
vblb1 blb1 vdda 0
vblb2 blb2 vdda 0
vblb3 blb3 vdda 0
vblb4 blb4 vdda 0
vblb5 blb5 vdda 0
vblb6 blb6 vdda 0
vblb7 blb7 vdda 0
vblb8 blb8 vdda 0
vblb9 blb9 vdda 0
vblb10 blb10 vdda 0
vblb11 blb11 vdda 0
vblb12 blb12 vdda 0
vblb13 blb13 vdda 0
vblb14 blb14 vdda 0
vblb15 blb15 vdda 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0

.control
let f = 100e6
let w = 2 * pi * f

* BL0 alone, then WL0 alone
ac lin 1 $&f $&f
let bl_cap_ff = imag(-i(vbl0) / v(bl0)) / w * 1e15
echo "bl_cap_ff = $&bl_cap_ff"

alter vbl0 acmag=0
alter vwl0 acmag=1
ac lin 1 $&f $&f
let wl_cap_ff = imag(-i(vwl0) / v(wl0)) / w * 1e15
echo "wl_cap_ff = $&wl_cap_ff"
.endc

.end
