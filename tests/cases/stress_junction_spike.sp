* stress junction case: a 3 ns spike to 1.5 V on a 60 ns forward bias of 0.3 V
* The 0.5 ns step makes the 5 ns window ten steps long.
vsupply vdd 0 1.8
vwell well 0 3.0
vsource source 0 3.0
vdrain drain 0 pwl(0 3.0 19n 3.0 20n 3.3 50n 3.3 50.5n 4.5 53.5n 4.5 54n 3.3 80n 3.3 81n 3.0)
xtop drain source well junction_pmos
.tran 0.5n 100n
