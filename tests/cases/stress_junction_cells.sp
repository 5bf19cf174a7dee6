* stress junction cases: the cells, as $SIGNOFF_NETLIST would hold them
* Each gate sits on the body, so the channel is off and only the junctions see the bias.

.subckt junction_pmos drain source well
xp drain well source well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends junction_pmos

.subckt junction_nmos drain source body
xn drain body source body sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends junction_nmos
