* senseamp: StrongARM column sense amplifier, SR latch and isolating output gate
.subckt senseamp BL BLB SAE ISO Q VDDP VDD VSS

* tail, narrow: the pair runs at less overdrive, which raises its gain over the latch, and SAE
* carries less load
XTAIL tail SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* input pair
* Each bitline floats at SAE, so the pair's gate charge and overlap take split off the line as the
* pair turns on. Area buys offset and costs kickback about one for one, so the pair is kept to
* 0.5 um2 each.
XINL dl BL  tail VSS sg13_lv_nmos w=2u l=0.25u
XINR dr BLB tail VSS sg13_lv_nmos w=2u l=0.25u

* cross-coupled pair
* The NMOS pair's mismatch reaches the input almost undivided, so it has the same area as the input
* pair. The PMOS pair matches better and is kept small for charge.
XLNL outl outr dl VSS sg13_lv_nmos w=2u l=0.25u
XLNR outr outl dr VSS sg13_lv_nmos w=2u l=0.25u
XLPL outl outr VDDP VDDP sg13_lv_pmos w=0.6u l=0.2u
XLPR outr outl VDDP VDDP sg13_lv_pmos w=0.6u l=0.2u

* output precharge while SAE is low
* dl and dr have no precharge of their own. Both end every decision at VSS and recharge through the
* cross-coupled NMOS to a threshold below VDDP, so no state carries over. This saves their swing and
* two gates on SAE.
XPOL outl SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XPOR outr SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u

* output buffers
* The latch must not load outl and outr directly, because its input capacitance depends on the
* stored state and pulls the decision towards the old value. The buffers trip low, below the
* common-mode dip of the outputs before regeneration.
XBLP setl outl VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XBLN setl outl VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBRP setr outr VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XBRN setr outr VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SR latch, NOR pair on the buffered outputs
* This is the NAND latch on outl and outr moved behind the buffers. Both set inputs are low
* during precharge, so it holds between reads. BL above BLB pulls outl low and sets hold.
XSPA hnor  setr  VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XSPB hold  holdb hnor VDDP sg13_lv_pmos w=0.8u l=0.13u
XSNA hold  setr  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XSNB hold  holdb VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* holdb's pull-ups are wider, so the latch powers up the same way on every wake. A symmetric
* latch sits metastable while VDDP ramps, which also stalls the simulator.
XRPA hbnor setl  VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XRPB holdb hold  hbnor VDDP sg13_lv_pmos w=1.2u l=0.13u
XRNA holdb setl  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XRNB holdb hold  VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* output NOR on VDD, Q = hold while ISO is low
* In retention VDDP collapses and holdb follows it to 0 V, so the ISO PMOS alone blocks the
* stack. It is the one that leaks and gets L=0.2u.
XQPI qmid ISO   VDD  VDD sg13_lv_pmos w=0.5u l=0.2u
XQPH Q    holdb qmid VDD sg13_lv_pmos w=0.5u l=0.13u
XQNI Q    ISO   VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XQNH Q    holdb VSS VSS sg13_lv_nmos w=0.4u l=0.13u

.ends senseamp

* strobe driver for SAE or SAER, 16 amplifiers and the line on VDDP
* With a last stage of 1.4u and 0.7u, scaled to the lighter SAE, the access bench stopped on a
* timestep too small at ss_cold, -20 C, so the stage keeps more width than the load needs.
.subckt senseamp_strobe IN SAE VDDP VSS
XP1 mid IN  VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XN1 mid IN  VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u
XP2 SAE mid VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XN2 SAE mid VSS  VSS  sg13_lv_nmos w=1u l=0.13u
.ends senseamp_strobe

* SAE pin load of one amplifier, so the replica's strobe sees what the data strobe sees
.subckt senseamp_load SAE VDDP VSS
XTAIL VSS SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPOL VDDP SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XPOR VDDP SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
.ends senseamp_load
