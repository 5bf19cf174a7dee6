* stress end-to-end case: the circuit around the cells
* vhi peaks at 3.3 V and settles at 3.0 V, so only a maximum over the run gives 3.3 V.
vhi vhi 0 pwl(0 0 5n 3.3 15n 3.3 20n 3.0)
* the supply that starts the junction count
vsupply vdd 0 1.8
xtop vhi out 0 e2e_stage
.tran 0.05n 30n
