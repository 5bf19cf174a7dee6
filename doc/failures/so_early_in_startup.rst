So turning on early in start-up
===============================

Seen in the core bench at ss_cold, with So's margin taken over start-up as
the regulation bench takes it: in 39 of 88 packets So's gate was 0.5 V below
the rail while t2 was still below it, by up to 0.89 V, and t2 passed the rail
up to 2.8 ns after So had turned on. At tt 11 of 52 packets were early, by up
to 0.31 V. Each such packet drew charge back from the rail into C2.

Cause. While the rail is low, the packets are large and S1 recharges t1
slowly. t1 was still near 1 V, well below VDD, when So turned on at e20, so
t2 had not yet passed the rail. In regulation the packets are small and t2
passes the rail within a few ns, so the regulation bench never saw it.

Fix. Six more points on the delay line, and So turns on at e26. In the
schematic core bench the smallest margin over start-up is now 0.32 V at
ss_cold, 0.67 V at tt and 0.84 V at ff_hot, with no early packet. The margin
over start-up has its own row, so_margin_startup, in the start-up bench.
