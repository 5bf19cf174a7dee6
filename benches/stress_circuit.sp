* TAIBS stress circuit: start-up from zero at no load, then regulation
* The leaf cells come from the sign-off netlist, so only the parents are included here.
.include ../cells/taibs_core.spice
.include ../cells/taibs_top.spice
.include taibs_fixture.sp

* everything that holds charge starts empty, and the rail has no load but its own
.ic v(vboost)=0 v(xtop.xcore.t1)=0 v(xtop.xcore.t2)=0 v(xtop.xcore.b2)=0
+ v(xtop.xcore.ws1)=0 v(xtop.xcore.wsf)=0 v(xtop.xcore.ws12)=0 v(xtop.xcore.wso)=0

.tran 1n 12u
