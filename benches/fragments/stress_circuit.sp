* TAIBS stress circuit: start-up from zero at no load, then regulation
* The leaf cells and the drawn core come from the sign-off netlist, so only the
* parents are included here.
.include ../../cells/taibs_ctrl.spice
.include ../../cells/taibs_top.spice
.include fixture.sp

* The supply ramps up in 100 ns and reset is released as it arrives, so that
* the power-up itself is part of the run.
vsupply vdd 0 pwl(0 0 100n {vdd})

* everything that holds charge starts empty, and the rail has no load but its own
.ic v(vboost)=0 v(xtop.xcore.t1)=0 v(xtop.xcore.t2)=0 v(xtop.xcore.b2)=0
+ v(xtop.xcore.ws1)=0 v(xtop.xcore.ws12)=0 v(xtop.xcore.wso)=0

.tran 1n 12u
