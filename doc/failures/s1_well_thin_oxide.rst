Thin oxide on t1 in S1's well selector
======================================

Seen in the design review of the new switch scheme, and then in the core
bench at ff_hot with t1, ws1 and VDD saved: t1 fell to -0.52 V, so the
low-threshold pair that held S1's well had 2.50 V across its gate oxide
(1.98 V at most for the kit's 1.8 V devices at the top of the supply range).

Cause. The pair sat between VDD and t1 on the assumption that the two are
never more than VDD apart. While t1 shares below VDD with t2 in phase 2, at
power-up and in every packet of the first 1.5 us of start-up at ff_hot,
b1's fall takes t1 below 0 until S1 turns on four delay points later.

Fix. The selector is split by oxide. A thick-oxide PMOS, 6 um and gated by
VDD, takes the well up to t1 in phase 2. A low-threshold PMOS, 4 um and
gated by S1's own gate, holds it on VDD while S1 conducts and, with the
native follower's 0.5 V of drive, at power-up. Its terminals are VDD, gs1
and ws1, which stay within VDD of one another. In the schematic core bench
it sees at most 1.999 V at ff_hot, VDD and the 19 mV undershoot of gs1 on
S1's edges, as the b1 driver's thin PMOS does (2.002 V). ws1 was never more
than 0.52 V below VDD or 0.35 V below t1, and the start-up time at ss_cold
went from 8.92 to 8.64 us.
