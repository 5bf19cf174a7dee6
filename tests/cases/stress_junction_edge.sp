* stress junction case: 0.9 V held for 4 ns does not count, 0.6 V held for 5 ns does
vsupply vdd 0 1.8
vwell well 0 3.0
vsource source 0 3.0
vdrain drain 0 pwl(0 3.0 20n 3.0 21n 3.9 25n 3.9 26n 3.0 50n 3.0 51n 3.6 56n 3.6 57n 3.0)
xtop drain source well junction_pmos
.tran 1n 80n
