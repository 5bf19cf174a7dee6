* taibs_nonoverlap: two-phase non-overlapping clock with ordered taps
.subckt taibs_nonoverlap ck s1 sf so s12 sg b1 w12 wo vdd vss

* One delay line, and each tap decodes its window from two points of the
* same parity. A window turns on at its later point and off at its earlier
* one, so a tap that must turn on late and off early holds the order at both
* edges. Even points follow ck, odd points are inverted.
* Phase 1 (ck high): Sg off (e0), S12 off and its well to t2 (e1), b1 falls
* (e4), S1 and Sf on (e8), the So well to t2 (e22), So on (e26).
* Phase 2 (ck low): S1, Sf, So and the So well off (e0), Sg on (e4), b1 rises
* (e6), the S12 well to t1 (e7), S12 on (e9).

* input buffer
xin1 ck e0n vdd vss taibs_nonoverlap_inv
xin2 e0n e0 vdd vss taibs_nonoverlap_inv

* delay line, one slow inverter a point
xd1 e0 e1 vdd vss taibs_nonoverlap_slow
xd2 e1 e2 vdd vss taibs_nonoverlap_slow
xd3 e2 e3 vdd vss taibs_nonoverlap_slow
xd4 e3 e4 vdd vss taibs_nonoverlap_slow
xd5 e4 e5 vdd vss taibs_nonoverlap_slow
xd6 e5 e6 vdd vss taibs_nonoverlap_slow
xd7 e6 e7 vdd vss taibs_nonoverlap_slow
xd8 e7 e8 vdd vss taibs_nonoverlap_slow
xd9 e8 e9 vdd vss taibs_nonoverlap_slow
xd10 e9 e10 vdd vss taibs_nonoverlap_slow
xd11 e10 e11 vdd vss taibs_nonoverlap_slow
xd12 e11 e12 vdd vss taibs_nonoverlap_slow
xd13 e12 e13 vdd vss taibs_nonoverlap_slow
xd14 e13 e14 vdd vss taibs_nonoverlap_slow
xd15 e14 e15 vdd vss taibs_nonoverlap_slow
xd16 e15 e16 vdd vss taibs_nonoverlap_slow
xd17 e16 e17 vdd vss taibs_nonoverlap_slow
xd18 e17 e18 vdd vss taibs_nonoverlap_slow
xd19 e18 e19 vdd vss taibs_nonoverlap_slow
xd20 e19 e20 vdd vss taibs_nonoverlap_slow
xd21 e20 e21 vdd vss taibs_nonoverlap_slow
xd22 e21 e22 vdd vss taibs_nonoverlap_slow
xd23 e22 e23 vdd vss taibs_nonoverlap_slow
xd24 e23 e24 vdd vss taibs_nonoverlap_slow
xd25 e24 e25 vdd vss taibs_nonoverlap_slow
xd26 e25 e26 vdd vss taibs_nonoverlap_slow

* phase 2 windows, high while ck is low
xsgnor sgw e0 e4 vdd vss taibs_nonoverlap_nor
xb1nor b1w e4 e6 vdd vss taibs_nonoverlap_nor
xs12nand s12wn e1 e9 vdd vss taibs_nonoverlap_nand
xs12inv s12wn s12w vdd vss taibs_nonoverlap_inv
xw12nand w12wn e1 e7 vdd vss taibs_nonoverlap_nand
xw12inv w12wn w12w vdd vss taibs_nonoverlap_inv

* phase 1 windows, high while ck is high
xs1nand s1wn e0 e8 vdd vss taibs_nonoverlap_nand
xs1inv s1wn s1w vdd vss taibs_nonoverlap_inv
xwonand wown e0 e22 vdd vss taibs_nonoverlap_nand
xwoinv wown wow vdd vss taibs_nonoverlap_inv
xsonand sown e0 e26 vdd vss taibs_nonoverlap_nand
xsoinv sown sow vdd vss taibs_nonoverlap_inv

* output buffers, two inverters each so that every load sits off the line
* b1's first one is a slow stage: it keeps b1 rising at least 1 ns after Sg
* turns on at ff_hot.
xb1sg sgw sgn vdd vss taibs_nonoverlap_inv
xb2sg sgn sg vdd vss taibs_nonoverlap_inv
xb1b1 b1w b1n vdd vss taibs_nonoverlap_slow
xb2b1 b1n b1 vdd vss taibs_nonoverlap_inv
xb1s12 s12w s12n vdd vss taibs_nonoverlap_inv
xb2s12 s12n s12 vdd vss taibs_nonoverlap_inv
xb1w12 w12w w12n vdd vss taibs_nonoverlap_inv
xb2w12 w12n w12 vdd vss taibs_nonoverlap_inv
xb1s1 s1w s1n vdd vss taibs_nonoverlap_inv
xb2s1 s1n s1 vdd vss taibs_nonoverlap_inv
xb1sf s1w sfn vdd vss taibs_nonoverlap_inv
xb2sf sfn sf vdd vss taibs_nonoverlap_inv
xb1wo wow won vdd vss taibs_nonoverlap_inv
xb2wo won wo vdd vss taibs_nonoverlap_inv
xb1so sow son vdd vss taibs_nonoverlap_inv
xb2so son so vdd vss taibs_nonoverlap_inv
.ends taibs_nonoverlap

* delay stage, long channel for about 0.5 ns a stage at tt
.subckt taibs_nonoverlap_slow a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.95 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends taibs_nonoverlap_slow

* plain inverter
.subckt taibs_nonoverlap_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends taibs_nonoverlap_inv

* two-input NOR
.subckt taibs_nonoverlap_nor y a b vdd vss
xmpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb y b pm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends taibs_nonoverlap_nor

* two-input NAND
.subckt taibs_nonoverlap_nand y a b vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna y a nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb nm b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends taibs_nonoverlap_nand
