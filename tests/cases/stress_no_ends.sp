* stress reader case: a subcircuit that is never closed
.subckt open a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtop n1 n2 open
