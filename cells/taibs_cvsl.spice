* taibs_cvsl: cascode CVSL level shifter, VDD logic to 0..vhi
.subckt taibs_cvsl in inb out outb vhi vdd vss

* cross-coupled load
* Narrow and long: the pull-downs must win against them with only VDD of
* gate drive on the cascodes, and their fight current comes from a pump node.
xmp1 outb out vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmp2 out outb vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* cascodes, gate at VDD
* They hold the input devices below VDD and take the whole rail between them.
xmc1 outb vdd cb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2 out vdd cb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, thin oxide
xmn1 cb1 in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 cb2 inb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends taibs_cvsl
