* stress reader case: the cells under pair_top

.subckt inner a y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* comment between a line and its continuation
+ nf=1
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; tail comment
xr1 y mid vss sky130_fd_pr__res_high_po w=0.35 l=10 $ another tail
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwire y vss 2f
.ends inner

.subckt pair_top in out vdd vss params: gain=2
.param half={gain/2}
xa in n1 vdd vss inner
xb n1 out vdd gnd inner
xm3 out in a_957_369# vss sky130_fd_pr__special_nfet_01v8 w = 0.42 l = 0.15
xm4 vpwr in a_957_369# vss sky130_fd_pr__nfet_g5v0d10v5 w={2*half} l=0.5
Mx1 VDD OUT 0 0 nshort w=1u l=1u
.ends pair_top

* a second definition, which ngspice ignores
.subckt inner a y vdd vss
xm9 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inner
