* stress reader case: an instance of a subcircuit that is not defined
.subckt known a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xu a b unknown_cell
.ends known
xtop n1 n2 known
