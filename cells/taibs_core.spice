* taibs_core: two-stage Fibonacci pump with modified charge-transfer switches
.subckt taibs_core gclk vboost vdd vss

* edge order
xorder gclk s1on sfon soon s12on sgon b1hi vdd vss taibs_nonoverlap

* shifter input polarity
xinvs1 s1on s1off vdd vss taibs_core_inv
xinvsf sfon sfoff vdd vss taibs_core_inv
xinvso soon sooff vdd vss taibs_core_inv
xinvs12 s12on s12off vdd vss taibs_core_inv

* S1, VDD to t1 in phase 1
* 30 um: only VDD of gate drive at the start, and C1 must settle in 45 ns.
xs1 vdd t1 gs1 ws1 vss taibs_switch width=30
xls1 s1on s1off gs1n gs1 ws1 vdd vss taibs_cvsl

* Sf, the Fibonacci series switch, t1 to b2 in phase 1
* 30 um: like S1, its gate swings only a VDD below t1.
xsf t1 b2 gsf wsf vss taibs_switch width=30
xlsf sfon sfoff gsfn gsf wsf vdd vss taibs_cvsl

* S12, t1 to t2 in phase 2
* 10 um: about 3 V of gate drive once pumping.
xs12 t1 t2 gs12 ws12 vss taibs_switch width=10
xls12 s12on s12off gs12n gs12 ws12 vdd vss taibs_cvsl

* So, t2 to the rail in phase 1
* 10 um: the gate swings the whole 4 to 5 V of t2.
xso t2 vboost gso wso vss taibs_switch width=10
xlso soon sooff gson gso wso vdd vss taibs_cvsl

* Sg, b2 to ground in phase 2
* 20 um of thick oxide: b2 can be lifted above VDD if the edge order fails.
xsg b2 sgg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xsgd1 sgon sgn vdd vss taibs_core_inv
xsgd2 sgn sgg vdd vss taibs_core_inv

* b1 driver, tapered by about 3
* 16 um NMOS: it is in series with S1 while C1 recharges.
xb1d1 b1hi b1n1 vdd vss taibs_core_inv
xmb1p2 b1n2 b1n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1n2 b1n2 b1n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1p3 b1n3 b1n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb1n3 b1n3 b1n2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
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

* estimated wiring and bottom plates, removed once the core is extracted
* Bottom plates: 2500 um2 of metal 3 at about 0.04 fF/um2 with fringe.
cbp1 b1 vss 100f
cbp2 b2 vss 100f
cw_t1 t1 vss 30f
cw_t2 t2 vss 30f
cw_b1 b1 vss 30f
cw_b2 b2 vss 30f
cw_vboost vboost vss 40f
cw_gs1 gs1 vss 8f
cw_gsf gsf vss 8f
cw_gs12 gs12 vss 8f
cw_gso gso vss 8f
cw_ws1 ws1 vss 10f
cw_wsf wsf vss 10f
cw_ws12 ws12 vss 10f
cw_wso wso vss 10f
cw_sgg sgg vss 5f
.ends taibs_core

* logic inverter
.subckt taibs_core_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends taibs_core_inv
