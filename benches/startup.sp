* TAIBS start-up from zero into 100 pF and 3 uA
.include ../cells/taibs_cvsl.spice
.include ../cells/taibs_switch.spice
.include ../cells/taibs_nonoverlap.spice
.include ../cells/taibs_core.spice
.include ../cells/taibs_clkin.spice
.include ../cells/taibs_ctrl.spice
.include ../cells/taibs_divider.spice
.include ../cells/taibs_comparator.spice
.include ../cells/taibs_top.spice
.include ../cells/taibs_muxsw.spice
.param vdd=1.8 vref=0.9 fclk=1e7

* supplies
vsupply vdd 0 {vdd}
vmuxsupply vddmux 0 {vdd}

* clock, reference and control through their source resistance
vclock clock_source 0 pulse(0 {vdd} {0.5/fclk} 2n 2n {0.5/fclk-2n} {1/fclk})
rclock clock_source clk 1k
vref vref_source 0 {vref}
rref vref_source vref 1k
vrstn rstn_source 0 pwl(0 0 100n 0 102n {vdd})
rrstn rstn_source rst_n 1k
ven en_source 0 pwl(0 0 200n 0 202n {vdd})
ren en_source en 1k

xtop clk rst_n en vref vboost ready vdd 0 taibs_top

* load: 100 pF, 3 uA and the mux switch sampling at 1 MS/s onto 2 pF
cload vboost 0 100p
iload vboost 0 3u
vsample sample_source 0 pulse(0 {vdd} 1u 2n 2n 400n 1u)
rsample sample_source sample 1k
vain ain_source 0 sin({vdd/2} {vdd/2-0.1} 93k)
rain ain_source ain 1k
xmux vboost vddmux 0 sample ain aout taibs_muxsw
xhold aout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* everything that holds charge starts empty
.ic v(vboost)=0 v(xtop.xcore.t1)=0 v(xtop.xcore.t2)=0 v(xtop.xcore.b2)=0
+ v(xtop.xcore.ws1)=0 v(xtop.xcore.wsf)=0 v(xtop.xcore.ws12)=0 v(xtop.xcore.wso)=0

.csparam enable_level={vdd/2}
.save v(vboost) v(en)
.tran 1n 26u

.control
* Stop once past the threshold: the rest of the 26 us would only cost time.
stop when v(vboost) > 3.7
run
meas tran enabled when v(en)=enable_level rise=1
meas tran reached when v(vboost)=3.6 rise=1
let t_start_us = 1e6 * (reached - enabled)
print t_start_us
.endc
.end
