* stress junction case: a PMOS drain held 0.8 V above its well for 20 ns
* VDD ramps through 1.61 V at 17.9 ns, long before the drain steps up at 40 ns.
vsupply vdd 0 pwl(0 0 20n 1.8)
vwell well 0 3.0
vsource source 0 3.0
vdrain drain 0 pwl(0 3.0 40n 3.0 41n 3.8 61n 3.8 62n 3.0)
xtop drain source well junction_pmos

* an NMOS on the same nodes, reverse biased throughout
xoff drain source 0 junction_nmos
.tran 1n 100n
