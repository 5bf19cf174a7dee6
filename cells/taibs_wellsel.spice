* taibs_wellsel: well selector of a transfer switch, a PMOS from each terminal
.subckt taibs_wellsel a b well gatea gateb

* Each side is driven full swing from a shifter or a driver, so the well is
* held by a channel with no threshold drop and its junctions stay reverse biased.
* 2 um: the well and the shifter rail it feeds follow a terminal within a
* fraction of a nanosecond.
xsela a gatea well well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselb b gateb well well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends taibs_wellsel
