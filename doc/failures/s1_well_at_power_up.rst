S1's well below VDD at power-up
===============================

Seen in the stress bench at tt: the largest junction forward bias was 0.68 V
on S1's VDD side, for the whole time between power-up and en.

Cause. The core idles in phase 2, with b1 high and S12 on. As the supply
comes up, C1 and C2 share the charge that b1 pushes in, so t1 settles near
1.1 V, below VDD. The well followed t1 through the selector that b1 turned on.

Fix. S1's well is taken from a cross-coupled pair of low-threshold PMOS
(taibs_wellmax). VDD and t1 are never more than VDD apart, so thin oxide is
enough, and each side conducts once its terminal is about 0.4 V above the
other. The forward bias fell to 0.28 V at ss_cold (core bench with the supply
ramp).

The pair was later split by oxide, because t1 does go more than VDD below
VDD early in start-up (failure note Thin oxide on t1 in S1's well selector).
