* stress end-to-end case: the cells, as $SIGNOFF_NETLIST would hold them

.subckt e2e_stage vhi out vss
* gate on ground, so |Vgs| follows vhi exactly
xp1 out vss vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out vss vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
r1 out vss 2k
xinner out a_957_369# vss e2e_inner
.ends e2e_stage

.subckt e2e_inner in sense vss
xn1 n/x[1] in sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
r2 in n/x[1] 10k
r3 sense vss 1k
.ends e2e_inner
