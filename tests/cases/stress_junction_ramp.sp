* stress junction case: forward bias before VDD is in range does not count
* VDD passes 1.61 V at 117.9 ns, so the count starts with the sample at 118 ns. The
* drain is 1.0 V above the well from 20 to 80 ns, 0.7 V above from 110 to 121 ns
* (3 ns of it counted), and 0.2 V above from 130 to 180 ns.
vsupply vdd 0 pwl(0 0 100n 0 120n 1.8)
vwell well 0 3.0
vsource source 0 3.0
vdrain drain 0 pwl(0 3.0 19n 3.0 20n 4.0 80n 4.0 81n 3.0 109n 3.0 110n 3.7 121n 3.7 122n 3.0
+ 129n 3.0 130n 3.2 180n 3.2 181n 3.0)
xtop drain source well junction_pmos
.tran 1n 200n
