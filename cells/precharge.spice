* precharge: bitline pair restore and equalise to VDDA
.subckt precharge BL BLB PRE_N VDDA

* restore, narrowed from 0.80 um to cut PRE_N's charge; pattern_crit's writes followed by reads check
* that a written line is back by the next edge
XPBL BL  PRE_N VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XPBR BLB PRE_N VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u

* equaliser, removes the last of the split before the wordline opens
XPEQ BL  PRE_N BLB  VDDA sg13_lv_pmos w=0.30u l=0.13u

* keeper, each side held at VDDA once the other side is low
* Neither side ever fights a driver: the keeper of the falling line is gated by the line that stays
* high. At 0.60 um it holds a read's split through 1 us of clock high at ff_hot, 85 C (0.15 um let
* the column's leakage turn it round), and a wider one adds load for little more.
XKBL BL  BLB VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u
XKBR BLB BL  VDDA VDDA sg13_lv_pmos w=0.60u l=0.13u

.ends precharge

* PRE_N driver on VDDA, 16 column pairs (about 50 fF with the line)
* On VDDA it still holds PRE_N low in retention, with its input held low by the isolation gate, so
* the bitlines sit on the retention rail.
.subckt precharge_driver IN PRE_N VDDA VSS
XP1 mid IN  VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u
XN1 mid IN  VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u
XP2 PRE_N mid VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XN2 PRE_N mid VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u
.ends precharge_driver
