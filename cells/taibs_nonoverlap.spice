* taibs_nonoverlap: two-phase non-overlapping clock with ordered taps
.subckt taibs_nonoverlap ck s1 sf so s12 sg b1 vdd vss

* Phase 1 (ck high) turns on s1 and sf, then so, and drives b1 low.
* Phase 2 (ck low) drives b1 high with sg, then turns on s12.
* Each phase starts only once the other's chain has run out (p1end, p2end).

* input inverter
xckn ck ckb vdd vss taibs_nonoverlap_inv

* cross-coupled NOR pair
xnor1 p1start ckb p2end vdd vss taibs_nonoverlap_nor
xnor2 p2start ck p1end vdd vss taibs_nonoverlap_nor

* phase 1 chain
xd11 p1start p1n1 vdd vss taibs_nonoverlap_slow
xd12 p1n1 p1a vdd vss taibs_nonoverlap_slow
xd13 p1a p1n3 vdd vss taibs_nonoverlap_slow
xd14 p1n3 p1n4 vdd vss taibs_nonoverlap_slow
xd15 p1n4 p1n5 vdd vss taibs_nonoverlap_slow
xd16 p1n5 p1b vdd vss taibs_nonoverlap_slow
xd17 p1b p1n7 vdd vss taibs_nonoverlap_slow
xd18 p1n7 p1end vdd vss taibs_nonoverlap_slow

* phase 2 chain
* S12 taps two stages after b1 and Sg, but b1 falls only at the end of the
* chain, well after S12 is off.
xd21 p2start p2n1 vdd vss taibs_nonoverlap_slow
xd22 p2n1 p2a vdd vss taibs_nonoverlap_slow
xd23 p2a p2n3 vdd vss taibs_nonoverlap_slow
xd24 p2n3 p2b vdd vss taibs_nonoverlap_slow
xd25 p2b p2n5 vdd vss taibs_nonoverlap_slow
xd26 p2n5 p2n6 vdd vss taibs_nonoverlap_slow
xd27 p2n6 p2n7 vdd vss taibs_nonoverlap_slow
xd28 p2n7 p2end vdd vss taibs_nonoverlap_slow

* output taps, two inverters each so that every load sits off the chain
xb1s1 p1a s1n vdd vss taibs_nonoverlap_inv
xb2s1 s1n s1 vdd vss taibs_nonoverlap_inv
xb1sf p1a sfn vdd vss taibs_nonoverlap_inv
xb2sf sfn sf vdd vss taibs_nonoverlap_inv
xb1so p1b son vdd vss taibs_nonoverlap_inv
xb2so son so vdd vss taibs_nonoverlap_inv
xb1s12 p2b s12n vdd vss taibs_nonoverlap_inv
xb2s12 s12n s12 vdd vss taibs_nonoverlap_inv
xb1sg p2a sgn vdd vss taibs_nonoverlap_inv
xb2sg sgn sg vdd vss taibs_nonoverlap_inv

* b1 rises with p2a but falls only with p2end
* It must stay high until s12 and sg are off, and fall before s1 and sf turn on.
xb1or b1or p2n1 p2n7 vdd vss taibs_nonoverlap_nand
xb1b1 b1or b1n vdd vss taibs_nonoverlap_inv
xb1b2 b1n b1 vdd vss taibs_nonoverlap_inv
.ends taibs_nonoverlap

* delay stage, long channel for about 1 ns a stage at tt
.subckt taibs_nonoverlap_slow a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
