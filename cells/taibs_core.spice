* taibs_core: two-stage Fibonacci pump with modified charge-transfer switches
.subckt taibs_core gclk vboost vdd vss

* edge order
xorder gclk s1on sfon soon s12on sgon b1hi w12on woon vdd vss taibs_nonoverlap

* shifter input polarity
xinvs1 s1on s1off vdd vss taibs_core_inv
xinvsf sfon sfoff vdd vss taibs_core_inv
xinvso soon sooff vdd vss taibs_core_inv
xinvs12 s12on s12off vdd vss taibs_core_inv
xinvw12 w12on w12off vdd vss taibs_core_inv
xinvwo woon wooff vdd vss taibs_core_inv

* S1, VDD to t1 in phase 1, well ws1 on the higher of the two
* Three units: only VDD of gate drive at ss_cold, and C1 must settle in 45 ns.
* Early in start-up b1's fall takes t1 below 0, so the selector takes t1 on
* thick oxide and VDD on a low-threshold device gated by gs1. That one also
* holds the well on VDD at power-up, when sharing with C2 leaves t1 below VDD
* in phase 2.
xs1a vdd t1 gs1 ws1 taibs_switch
xs1b vdd t1 gs1 ws1 taibs_switch
xs1c vdd t1 gs1 ws1 taibs_switch
xws1 vdd t1 ws1 gs1 taibs_wellmax
* The S1 and Sf shifters run from t1, the higher terminal whenever they block.
xls1 s1on s1off gs1n gs1 t1 vdd vss taibs_cvsl
* native follower from VDD under the off gate
* Early in start-up the shifter rails are below the thick-oxide thresholds and
* a shifter cannot lift its gate. The native device holds the gate within
* about 0.5 V of VDD while the switch is off, and is cut off once the shifter
* takes the gate higher.
xfl1 vdd s1off gs1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sf, the Fibonacci series switch, t1 to b2 in phase 1, well on t1
* t1 is never below b2, so the well sits on the source and Sf has no body effect.
xsfa t1 b2 gsf t1 taibs_switch
xsfb t1 b2 gsf t1 taibs_switch
xsfc t1 b2 gsf t1 taibs_switch
xlsf sfon sfoff gsfn gsf t1 vdd vss taibs_cvsl
* native follower, as for S1
xflf vdd sfoff gsf vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S12, t1 to t2 in phase 2, well ws12 on the higher of the two
* t1 is the higher from b1 rising to b1 falling, t2 otherwise. The well
* selector moves to t1 a stage after b1 rises, since t2 is still above t1
* between Sg grounding b2 and b1 rising, and back to t2 before b1 falls.
* Meanwhile t1 can lead the well briefly, which lets S12 conduct early in
* its own direction. The shifter runs from the same well.
xs12 t1 t2 gs12 ws12 taibs_switch
xws12 t1 t2 ws12 w12t1 w12t2 taibs_wellsel
xlw12 w12on w12off w12t2 w12t1 ws12 vdd vss taibs_cvsl
xls12 s12on s12off gs12n gs12 ws12 vdd vss taibs_cvsl
* native follower, as for S1
xfl12 vdd s12off gs12 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* So, t2 to the rail in phase 1, well wso on the higher of the two
* t2 passes the rail only after S1 has begun to recharge t1, late in the
* phase early in start-up. The t2 side of the well turns on four delay points
* before So, as t2 passes the rail. Otherwise a cross-coupled pair
* holds the well: the rail is the higher in phase 2 once regulating, but t2
* early in start-up. So's shifter runs from the rail, so that So blocks it
* even while the well follows a t2 that has not yet passed it.
xso t2 vboost gso wso taibs_switch
xwso t2 vboost wso wot2 t2 taibs_wellsel
xwsox t2 vboost wso vboost t2 taibs_wellsel
* native clamp from t2
* Early in start-up t2 stays above the rail in phase 2 by less than the
* pair's threshold, and the well floated more than a junction's drop below t2
* for much of each phase. The native device only ever pulls the well up, to a
* threshold below t2.
xwson t2 t2 wso vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The well's shifter runs from the rail, not from the well: at each phase 2
* edge it lifts its output from the rail's charge, where from the well it
* dragged the well more than a junction drop under the rail.
* It is a half-size shifter: it drives one selector gate, and the crowbar
* charge of a full-size one, drawn from the rail every cycle, lowers the
* output at a low supply.
xlwo woon wooff wovb wot2 vboost vdd vss taibs_cvsl_half
xlso soon sooff gson gso vboost vdd vss taibs_cvsl
* native follower from the rail
* Fed from VDD it lifted So's gate above a rail still under VDD and forward
* biased the shifter's PMOS drain. From the rail it holds the gate at the
* rail, which is the level So must block, until the shifter takes over.
xflo vboost sooff gso vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sg, b2 to ground in phase 2
* 20 um of thick oxide: b2 sits a VDD below t1 when Sf is on.
xsg b2 sgg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xsgd1 sgon sgn vdd vss taibs_core_inv
xsgd2 sgn sgg vdd vss taibs_core_inv

* b1 driver
* 16 um NMOS: it is in series with S1 while C1 recharges. The stage before it
* is kept weak, so that b1 takes about 1 ns to swing. A faster edge lifts t1
* quicker than the shifters can lift the S1 and Sf gates behind it.
xb1d1 b1hi b1n1 vdd vss taibs_core_inv
xmb1p2 b1n2 b1n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1n2 b1n2 b1n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1p3 b1n3 b1n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1n3 b1n3 b1n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1p4 b1 b1n3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmb1n4 b1 b1n3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* flying capacitors, 4 x 25 um x 25 um each, about 5 pF
* C1 is never made larger than C2, since that pushes t2 toward 3 VDD.
* Bottom plates on b1 and b2, the driven nodes.
xc1a t1 b1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b t1 b1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1c t1 b1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1d t1 b1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2a t2 b2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2b t2 b2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2c t2 b2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2d t2 b2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends taibs_core

* logic inverter
.subckt taibs_core_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends taibs_core_inv
