* TAIBS regulation: whole circuit in skip mode, load 0 then 3 uA then 0
.include taibs_cells.sp
.include taibs_fixture.sp

* load step: none, then 3 uA from 6 to 13 us
iload vboost 0 pwl(0 0 6u 0 6.01u 3u 13u 3u 13.01u 0)

* rail precharged near regulation, pump nodes at their skip-mode levels
.ic v(vboost)=3.9 v(xtop.xcore.t1)=2.9 v(xtop.xcore.t2)=2.9 v(xtop.xcore.ws1)=3.5
+ v(xtop.xcore.wsf)=3.5 v(xtop.xcore.ws12)=4.6 v(xtop.xcore.wso)=4.6

.save v(vboost) i(vsupply) v(ready) v(xtop.xcore.t2)
.tran 1n 19u 0 1n

* Windows: regulation from 1.5 us, no load to 6 us, 3 uA to 13 us, no load
* again. Ripple is taken in each window once the step has settled, and the
* larger is reported. All measures run here, once, after the transient.
.control
run
meas tran vout_min min v(vboost) from=1.5u to=19u
meas tran vout_max max v(vboost) from=1.5u to=19u
meas tran vout_mean avg v(vboost) from=1.5u to=19u
meas tran ripple_none pp v(vboost) from=1.5u to=6u
meas tran ripple_load pp v(vboost) from=7.5u to=13u
meas tran ripple_after pp v(vboost) from=14.5u to=19u
let ripple = ripple_none
if ripple_load > ripple
  let ripple = ripple_load
end
if ripple_after > ripple
  let ripple = ripple_after
end
let ripple_mv = 1000 * ripple
meas tran isupply avg i(vsupply) from=7.5u to=13u
let idd_ua = -1e6 * isupply
meas tran t2_peak max v(xtop.xcore.t2) from=1.5u to=19u
print ripple_mv idd_ua

* the rail's largest fall within 10 ns after 1.5 us, as So turning on early
* would give; linearize puts the samples on the 1 ns step of the .tran line,
* in a new plot where the vectors above are no longer seen
linearize v(vboost)
let samples = length(v(vboost))
let earlier = v(vboost)[1500,samples-11]
let later = v(vboost)[1510,samples-1]
let rail_dip_mv = 1000 * vecmax(earlier - later)
print rail_dip_mv
.endc
.end
