Well collapse at turn-off
=========================

Seen in the first core bench at tt: the rail stopped near 2.9 V, and S1's gate
sat near 1 V during phase 2 with t1 near 3.5 V, so S1 returned C1's charge to
VDD.

Cause. When a transfer switch turns off, its two terminals are still equal, so
neither device of the well selector conducts. The shifter charges the switch's
gate (about 60 fF) from the well, whose own capacitance was a few tens of fF.
The well fell to about 1 V and the gate with it.

Fix. A 1 pF MIM capacitor from each well to ground (taibs_switch). The well now
holds the peak of the higher terminal, and a turn-off costs it a few percent.
