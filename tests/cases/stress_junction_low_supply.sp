* stress junction case: VDD stays at 1.5 V, so no junction bias can be counted
vsupply vdd 0 1.5
vwell well 0 3.0
vsource source 0 3.0
vdrain drain 0 3.4
xtop drain source well junction_pmos
.tran 1n 50n
