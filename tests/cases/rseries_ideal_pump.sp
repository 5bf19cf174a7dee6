* Two-stage Fibonacci pump with ideal switches and capacitors, two load points
.param vdd=1.8 iout=5u

* non-overlapping phases, 10 MHz, 4 ns dead time
* b1 swings only while S12 and Sg are open, inside the dead times, or it would
* drag charge back out of C2.
vp1 p1 0 pulse(0 1 5n 1n 1n 43n 100n)
vp2 p2 0 pulse(0 1 55n 1n 1n 43n 100n)
vb1 b1 0 pulse(0 {vdd} 51n 1n 1n 50n 100n)
.model ideal sw vt=0.5 vh=0 ron=50 roff=1e12

vsupply vdd 0 {vdd}
s1 vdd t1 p1 0 ideal
sf t1 b2 p1 0 ideal
so t2 vout p1 0 ideal
s12 t1 t2 p2 0 ideal
sg b2 0 p2 0 ideal
c1 t1 b1 10p
c2 t2 b2 20p

cout vout 0 50p
vsense vout load 0
iload load 0 {iout}

* Every node but the supplies floats at the operating point, where all the
* switches are open: start them at round values, well off the answer.
.ic v(vout)=4 v(t1)=3 v(t2)=3 v(b2)=0

.tran 1n 12u
.save v(vout) i(vsense)

.control
run
alterparam iout=25u
reset
run
set appendwrite
set filetype=ascii
setplot tran1
write rseries_ascii.raw v(vout) i(vsense)
setplot tran2
write rseries_ascii.raw v(vout) i(vsense)
write rseries_reversed.raw v(vout) i(vsense)
setplot tran1
write rseries_reversed.raw v(vout) i(vsense)
set filetype=binary
write rseries_binary.raw v(vout) i(vsense)
setplot tran2
write rseries_binary.raw v(vout) i(vsense)
.endc
.end
