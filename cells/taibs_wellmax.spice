* taibs_wellmax: well on the higher of two terminals that never differ by more than VDD
.subckt taibs_wellmax a b well

* Cross-coupled low-threshold pair: each side conducts once its terminal is
* about 0.4 V above the other, so the junctions never reach their knee. Thin
* oxide is enough because the two terminals (VDD and t1) are never more than
* VDD apart, and the well sits on the higher one.
xsela a b well well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselb b a well well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends taibs_wellmax
