* taibs_switch: on-resistance with VDD of gate drive, and the well selector
.include ../cells/taibs_switch.spice
.param vdd=1.8

vsupply vdd 0 {vdd}

* on: S1's case, source at VDD and gate at 0
von_b on_b 0 {vdd}
von_drop on_b on_a 10m
xon on_a on_b 0 on_well 0 taibs_switch width=30

* off: gate held on the well, b swept from 0 to 2 VDD against a at VDD
* The last point is read 20 mV short of the end, since the sweep can stop short of it.
vsweep off_b 0 0
xoff vdd off_b off_well off_well 0 taibs_switch width=30

.dc vsweep 0 {2*vdd} 10m

.meas dc ion find i(von_drop) at=0
.meas dc ron_ohm param='10m/abs(ion)'
.meas dc well_low find v(off_well) at=0
.meas dc well_equal find v(off_well) at={vdd}
.meas dc well_high find v(off_well) at={2*vdd-0.02}
.meas dc ileak find i(vsweep) at={2*vdd-0.02}
.meas dc leak_na param='1e9*abs(ileak)'
.end
