* taibs_cvsl: cascode CVSL level shifter, VDD logic to 0..vhi
.subckt taibs_cvsl in inb out outb vhi vdd vss

* cross-coupled load
* 2 um, narrow against the switches: the pull-downs still win with only VDD
* on the cascodes at ss_cold and a 5.1 V rail. Any narrower and S1 and Sf,
* whose rail is t1 at about VDD when they turn off, are too slow for the edge
* order, and So does not turn off while the rail is low during start-up.
xmp1 outb out vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 out outb vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes, gate at VDD
* They hold the input devices below VDD and take the whole rail between them.
xmc1 outb vdd cb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2 out vdd cb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, thin oxide
xmn1 cb1 in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 cb2 inb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends taibs_cvsl

* taibs_cvsl_half: the same shifter at half size, for So's well shifter
* It drives one 2 um selector gate from the rail. Every cycle a load fights
* its cascode while the input side pulls down, and that crowbar charge comes
* from the rail, so this shifter is no larger than that gate needs. Every
* device is halved, which keeps the pull-downs' lead over the loads. The
* smaller cascodes also lift the floating output less through their gates
* while VDD ramps up with the rail still at zero.
.subckt taibs_cvsl_half in inb out outb vhi vdd vss
xmp1 outb out vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 out outb vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1 outb vdd cb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 out vdd cb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 cb1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 cb2 inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends taibs_cvsl_half
