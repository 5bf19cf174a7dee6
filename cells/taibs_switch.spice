* taibs_switch: PMOS charge-transfer switch with its well on the higher terminal
.subckt taibs_switch a b gate well vss width=10

* transfer device
* Its width is set by the core: wide where only VDD drives the gate.
xmain a gate b well sky130_fd_pr__pfet_g5v0d10v5 w={width} l=0.5 nf={width/5}
+ ad={0.29*width/2} as={0.29*width/2+1.45} pd={width+0.29*width/5} ps={width+0.29*width/5+10.58}

* well selector
* Whichever terminal is higher by a threshold pulls the well up. In between
* the drain junctions hold it within a diode of the higher one.
xsela well b a well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselb well a b well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well reservoir, about 1 pF
* The shifter takes the gate charge from the well at the start of the
* blocking phase, when both terminals are still equal and the selector is off.
* Without it the well collapses into the gate and the switch conducts backwards.
xres well vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends taibs_switch
