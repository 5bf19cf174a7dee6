* stress junction case: drain and source 0.5 V above the body of one NMOS
* The stress_junction_sign_pmos and _nmos cases differ only in the cell.
vsupply vdd 0 1.8
vbody body 0 1.0
vnode node 0 1.5
xtop node node body junction_nmos
.tran 1n 50n
