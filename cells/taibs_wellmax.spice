* taibs_wellmax: well on the higher of VDD and a pumped node that swings from below 0 to 2 VDD
.subckt taibs_wellmax a b well gatea

* a is VDD, b is t1 and gatea is the switch's own gate: 0 while the switch
* conducts, and t1, or about VDD - 0.5 V from the native follower, while it
* blocks. Early in start-up b1's fall takes t1 below 0, more than VDD away from
* VDD, so no thin-oxide device has a terminal on t1.

* t1 side, thick oxide, gate on VDD
* It conducts once t1 is a threshold above VDD, which t1 passes in every
* phase 2, and S1's junction carries the first part of b1's rise. 6 um keeps
* that under 0.1 ns with 20 fF of wiring on the well.
xselb b a well well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VDD side, thin low-threshold oxide, gate on the switch's gate
* Fully on while S1 conducts. At power-up, with t1 below VDD in phase 2, the
* follower leaves it about 0.5 V of drive, so a channel still holds the well
* on VDD. Its terminals are never more than VDD apart, save the gate's
* undershoot of about 20 mV on S1's edges.
* 4 um: it pulls the well back to VDD while b1's fall drags it down through
* S1's junctions.
xsela a gatea well well sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends taibs_wellmax
