* stress reader case: an instance with one node too few
.subckt known a b c
xm1 a b c 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends known
xtop n1 n2 known
