* taibs_switch: one 10 um unit of a PMOS charge-transfer switch
.subckt taibs_switch a b gate well

* Two 5 um fingers with the drain (b) shared in the middle. S1 and Sf repeat
* the unit three times, since they have only VDD of gate drive at ss_cold.
xmain a gate b well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends taibs_switch
