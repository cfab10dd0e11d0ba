* rowdec: static 4-to-16 decoder, wordline drivers, retention clamps and the replica row
.subckt rowdec A0 A1 A2 A3 WLEN WDEN RBL CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDDP VSS

* WLEN buffer and the read detector, 16 row gates
* The controller drives only these gates, so the row drive is drawn from VDDP and counts as periphery.
* On a read the rows close once RBL falls through XIWA's trip point, and WDEN keeps them open for the
* whole phase on a write.
XIWA WLEN WDEN RBL WLENN VDDP VSS rowdec_detect
XIWB WLENN WLENB VDDP VSS rowdec_enable

* replica row enable from WLEN alone, so WLR stays up for the whole phase and its fall tells the
* controller that every row is down
XIWR WLEN WLENRN VDDP VSS rowdec_inv
XIWS WLENRN WLENR VDDP VSS rowdec_inv

* address complements
XIA0 A0 AN0 VDDP VSS rowdec_inv
XIA1 A1 AN1 VDDP VSS rowdec_inv
XIA2 A2 AN2 VDDP VSS rowdec_inv
XIA3 A3 AN3 VDDP VSS rowdec_inv

* predecoders, A1 A0 and A3 A2
XNDPL0 AN0 AN1 PLN0 VDDP VSS rowdec_nand2
XIVPL0 PLN0 PL0 VDDP VSS rowdec_inv
XNDPL1 A0 AN1 PLN1 VDDP VSS rowdec_nand2
XIVPL1 PLN1 PL1 VDDP VSS rowdec_inv
XNDPL2 AN0 A1 PLN2 VDDP VSS rowdec_nand2
XIVPL2 PLN2 PL2 VDDP VSS rowdec_inv
XNDPL3 A0 A1 PLN3 VDDP VSS rowdec_nand2
XIVPL3 PLN3 PL3 VDDP VSS rowdec_inv
XNDPH0 AN2 AN3 PHN0 VDDP VSS rowdec_nand2
XIVPH0 PHN0 PH0 VDDP VSS rowdec_inv
XNDPH1 A2 AN3 PHN1 VDDP VSS rowdec_nand2
XIVPH1 PHN1 PH1 VDDP VSS rowdec_inv
XNDPH2 AN2 A3 PHN2 VDDP VSS rowdec_nand2
XIVPH2 PHN2 PH2 VDDP VSS rowdec_inv
XNDPH3 A2 A3 PHN3 VDDP VSS rowdec_nand2
XIVPH3 PHN3 PH3 VDDP VSS rowdec_inv

* row drivers
XROW0 PL0 PH0 WLENB CLAMP WL0 VDDP VSS rowdec_row
XROW1 PL1 PH0 WLENB CLAMP WL1 VDDP VSS rowdec_row
XROW2 PL2 PH0 WLENB CLAMP WL2 VDDP VSS rowdec_row
XROW3 PL3 PH0 WLENB CLAMP WL3 VDDP VSS rowdec_row
XROW4 PL0 PH1 WLENB CLAMP WL4 VDDP VSS rowdec_row
XROW5 PL1 PH1 WLENB CLAMP WL5 VDDP VSS rowdec_row
XROW6 PL2 PH1 WLENB CLAMP WL6 VDDP VSS rowdec_row
XROW7 PL3 PH1 WLENB CLAMP WL7 VDDP VSS rowdec_row
XROW8 PL0 PH2 WLENB CLAMP WL8 VDDP VSS rowdec_row
XROW9 PL1 PH2 WLENB CLAMP WL9 VDDP VSS rowdec_row
XROW10 PL2 PH2 WLENB CLAMP WL10 VDDP VSS rowdec_row
XROW11 PL3 PH2 WLENB CLAMP WL11 VDDP VSS rowdec_row
XROW12 PL0 PH3 WLENB CLAMP WL12 VDDP VSS rowdec_row
XROW13 PL1 PH3 WLENB CLAMP WL13 VDDP VSS rowdec_row
XROW14 PL2 PH3 WLENB CLAMP WL14 VDDP VSS rowdec_row
XROW15 PL3 PH3 WLENB CLAMP WL15 VDDP VSS rowdec_row

* replica row, always selected, loaded like a row of 16 cells
* The 5 replica cells put 10 access gates on WLR in the array, so 22 more stand here, and 10 fF
* makes the replica strap's extracted wire up to about a row's 20 fF.
XROWR VDDP VDDP WLENR CLAMP WLR VDDP VSS rowdec_row
XLD0 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD1 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD2 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD3 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD4 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD5 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD6 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD7 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD8 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD9 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD10 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD11 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD12 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD13 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD14 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD15 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD16 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD17 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD18 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD19 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD20 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XLD21 VSS WLR VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XWLR WLR VSS cparasitic c=10f

.ends rowdec

* predecoder gates, drive 4 row gates and their wire
.subckt rowdec_inv A Y VDDP VSS
XP Y A VDDP VDDP sg13_lv_pmos w=0.84u l=0.13u
XN Y A VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
.ends rowdec_inv

* WLEN driver, 16 three-input gates and the line across them, sized between the speed of the early
* close and the charge it draws every cycle
.subckt rowdec_enable A Y VDDP VSS
XP Y A VDDP VDDP sg13_lv_pmos w=4.0u l=0.13u
XN Y A VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u
.ends rowdec_enable

* WLENN = !(WLEN & (RBL | WDEN)), skewed high on RBL so the rows close early in RBL's fall
.subckt rowdec_detect WLEN WDEN RBL Y VDDP VSS
XPA Y  WLEN VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u
XPB N1 WDEN VDDP VDDP sg13_lv_pmos w=5.00u l=0.13u
XPC Y  RBL  N1   VDDP sg13_lv_pmos w=5.00u l=0.13u
XNA Y  WLEN N2   VSS  sg13_lv_nmos w=1.20u l=0.13u
XNB N2 WDEN VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
XNC N2 RBL  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
.ends rowdec_detect

.subckt rowdec_nand2 A B Y VDDP VSS
XPA Y A VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
XPB Y B VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u
XNA Y A NS   VSS  sg13_lv_nmos w=0.60u l=0.13u
XNB NS B VSS VSS  sg13_lv_nmos w=0.60u l=0.13u
.ends rowdec_nand2

* one row: NAND3 with WLEN, inverter driver, clamp
.subckt rowdec_row PL PH WLEN CLAMP WL VDDP VSS
XPA WLN PL   VDDP VDDP sg13_lv_pmos w=0.42u l=0.13u
XPB WLN PH   VDDP VDDP sg13_lv_pmos w=0.42u l=0.13u
* wider on WLEN, because its rise starts the early close of a read; each um costs charge every cycle
XPC WLN WLEN VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u
* three-high stack, widened to keep the fall near an inverter's
XNC WLN WLEN N1  VSS  sg13_lv_nmos w=0.90u l=0.13u
XNB N1  PH   N2  VSS  sg13_lv_nmos w=0.90u l=0.13u
XNA N2  PL   VSS VSS  sg13_lv_nmos w=0.90u l=0.13u
* driver, 32 access gates and 20 fF of wordline
XPD WL WLN VDDP VDDP sg13_lv_pmos w=2.00u l=0.13u
XND WL WLN VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u
* clamp, holds WL at VSS while VDDP is off
XNK WL CLAMP VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends rowdec_row
