* TAIBS stress circuit: en held low from a regulation state, rail loaded
* The leaf cells and the drawn core come from the sign-off netlist, so only the
* parents are included here.
.include ../../cells/taibs_ctrl.spice
.include ../../cells/taibs_top.spice
.include fixture.sp
vsupply vdd 0 {vdd}
iload vboost 0 3u

* en rises long after the run. A later .param replaces the fixture's value.
.param en_rise=1

* Rail and pump nodes at their skip-mode levels. The core idles in phase 2
* while the rail decays, and So starts to conduct once the rail is a
* threshold below t2, after about 60 us.
.ic v(vboost)=4.0 v(xtop.xcore.t1)=3.1 v(xtop.xcore.t2)=3.1 v(xtop.xcore.b2)=0
+ v(xtop.xcore.ws1)=3.1 v(xtop.xcore.ws12)=3.1 v(xtop.xcore.wso)=4.0

.tran 5n 100u

* the rail and t2 at the end, to show that the rail has fallen below t2
.meas tran rail_end find v(vboost) at=100u
.meas tran t2_end find v(xtop.xcore.t2) at=100u
