* taibs_comparator: StrongARM latch and SR latch, deciding on the falling edge of clk
.subckt taibs_comparator inp inn clk rst_n out vdd vss

* strobe delay
* The decision waits about 5 ns after the falling clock edge, so that So is
* off and the rail has settled after the packet when the tap is sampled.
xmdly1n strobe1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdly1p strobe1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdly2n strobe strobe1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdly2p strobe strobe1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock inversion
xmclkn clkb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclkp clkb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* kickback neutralization
* The input pair pulls charge from each input when the tail turns on and its
* drains fall, and the tap's 0.7 MOhm can't return it in time. clkn follows clkb through two
* inverters, the first one slow, so that the 10 fF from clkn returns that charge
* while it is being drawn and takes it back at precharge.
xmdelayn clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdelayp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmneutn clkn clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmneutp clkn clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcneutp inp clkn sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcneutn inn clkn sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* tail
xmtail tail clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 4 x 1.5 um, about 50 fF of gate: area for the offset budget. Standard Vt
* rather than lvt, which matches worse, and still fast enough at ss_cold
* with 0.9 V on the gates.
xminp diffp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminn diffn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
* NMOS 2 x 0.5 um: its mismatch reaches the input divided by the pair's gain
xmlatnp latchp latchn diffp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlatnn latchn latchp diffn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS 2 um wide: regenerates before the latch nodes both sink below the buffer threshold
xmlatpp latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlatpn latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
xmprelp latchp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpreln latchn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.5 um long: these still conduct while the tail turns on, so their mismatch adds offset
xmpredp diffp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpredn diffn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch node buffers
* Threshold skewed low (0.7 V at tt), so that the losing side's dip during a
* slow decision doesn't reach the SR latch and glitch out.
xmbufpn set latchp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufpp set latchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbufnn reset latchn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufnp reset latchn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch, NOR pair
xmsetn1 outb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsetn2 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsetp1 setmid set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsetp2 outb out setmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmresn1 out reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmresn2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmresp1 resmid reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmresp2 out outb resmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset to below
* While rst_n is low the latch holds out high, so that its state is defined
* and no decision made before the reset is released can set ready.
xmrstp rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrstn rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrsto outb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
cw_strobe1 strobe1 vss 1f
cw_strobe strobe vss 2f
cw_clkb clkb vss 3f
cw_clkd clkd vss 1f
* includes the MIM bottom plates
cw_clkn clkn vss 3f
cw_diffp diffp vss 2f
cw_diffn diffn vss 2f
cw_latchp latchp vss 3f
cw_latchn latchn vss 3f
cw_set set vss 1f
cw_reset reset vss 1f
cw_out out vss 2f
cw_outb outb vss 1f
.ends taibs_comparator
