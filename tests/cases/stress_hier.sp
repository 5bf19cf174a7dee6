* stress reader case: two levels of subcircuits under one top instance
.include stress_hier_cells.sp
.param vdd=1.8 gain=2
.global vpwr

xtop in out
+ vdd 0 pair_top
r1 out 0 10k
vsupply vdd 0 {vdd}

.tran 0.1n 40u

* lines of a .control block are commands, never elements
.control
xbad a b c missing_cell
.endc
.end
