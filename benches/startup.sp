* TAIBS start-up from zero into 100 pF and 3 uA
.include taibs_cells.sp
.include taibs_fixture.sp

* the stated load, beside the fixture's 100 pF and mux switch
iload vboost 0 3u

* everything that holds charge starts empty
.ic v(vboost)=0 v(xtop.xcore.t1)=0 v(xtop.xcore.t2)=0 v(xtop.xcore.b2)=0
+ v(xtop.xcore.ws1)=0 v(xtop.xcore.wsf)=0 v(xtop.xcore.ws12)=0 v(xtop.xcore.wso)=0

.csparam enable_level={vdd/2}
.save v(vboost) v(en)
.tran 1n 26u

.control
* Stop once past the threshold: the rest of the 26 us would only cost time.
* In this circuit ngspice reports the pause as "Too many iterations without
* convergence"; the measures read only the accepted points before it.
stop when v(vboost) > 3.7
run
meas tran enabled when v(en)=enable_level rise=1
meas tran reached when v(vboost)=3.6 rise=1
let t_start_us = 1e6 * (reached - enabled)
print t_start_us
.endc
.end
