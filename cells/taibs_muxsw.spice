* taibs_muxsw: ADC input mux sampling switch with its gate driver on vboost
.subckt taibs_muxsw vboost vdd vss sample ain aout

* sample inverter, VDD domain
* Its output is also the PMOS gate of the transmission gate.
xm1 sampleb sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 sampleb sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shifter to vboost, cascode CVSL
* PMOS 0.42/1: weak enough for two stacked thick NMOS with 1.62 V of gate drive at ss_cold
xm3 shiftb shift vboost vboost sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 shift shiftb vboost vboost sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cascode gates at VDD keep the pull-downs below VDD and split the rail across each stack.
xm5 shiftb vdd casb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 shift vdd cas vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 casb sample vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 cas sampleb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS gate driver, 0 to vboost
* 1/0.5: the NMOS gate settles early in the sample pulse at ss_cold
xm9 gaten shiftb vboost vboost sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 gaten shiftb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gate
* 8 um each, sized on the largest Ron over the input range with the gate at
* 3.84 V, which lies below mid-range where the PMOS has not yet taken over
xm11 ain gaten aout vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm12 ain sampleb aout vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* estimated wire loads
cw_sampleb sampleb vss 3f
cw_shift shift vss 1f
cw_shiftb shiftb vss 1f
cw_gaten gaten vss 4f
cw_ain ain vss 5f
cw_aout aout vss 5f
.ends taibs_muxsw
