* stress junction case: xa's drain 0.4 V and xb's source 0.7 V above the well
* The stress_junction_order_ab and _ba cases list the two devices in opposite order.
vsupply vdd 0 1.8
vwell well 0 3.0
vdrain_a drain_a 0 pwl(0 3.0 10n 3.0 11n 3.4)
vsource_a source_a 0 3.0
vdrain_b drain_b 0 pwl(0 3.0 10n 3.0 11n 3.2)
vsource_b source_b 0 pwl(0 3.0 10n 3.0 11n 3.7)
xb drain_b source_b well junction_pmos
xa drain_a source_a well junction_pmos
.tran 1n 50n
