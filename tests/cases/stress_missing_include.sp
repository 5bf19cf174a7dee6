* stress reader case: an include of a file that does not exist
.include stress_not_there.sp
xtop n1 n2 known
