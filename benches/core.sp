* TAIBS pump core alone: start-up from zero into 100 pF and 3 uA, clock running
.include ../cells/taibs_cvsl.spice
.include ../cells/taibs_switch.spice
.include ../cells/taibs_nonoverlap.spice
.include ../cells/taibs_core.spice
.param vdd=1.8 fclk=1e7

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {0.5/fclk} 2n 2n {0.5/fclk-2n} {1/fclk})
rclock clock_source gclk 1k

xcore gclk vboost vdd 0 taibs_core
cload vboost 0 100p
iload vboost 0 3u

.ic v(vboost)=0 v(xcore.t1)=0 v(xcore.t2)=0 v(xcore.b2)=0
+ v(xcore.ws1)=0 v(xcore.wsf)=0 v(xcore.ws12)=0 v(xcore.wso)=0

.save v(vboost) v(xcore.t2) i(vsupply)
.tran 1n 26u

.control
* Stop once past the threshold: the rest of the 26 us would only cost time.
stop when v(vboost) > 3.7
run
meas tran reached when v(vboost)=3.6 rise=1
let t_start_us = 1e6 * (reached - 50n)
meas tran t2_peak max v(xcore.t2)
meas tran isupply avg i(vsupply) from=1u to=reached
let idd_startup_ua = -1e6 * isupply
print t_start_us idd_startup_ua
.endc
.end
