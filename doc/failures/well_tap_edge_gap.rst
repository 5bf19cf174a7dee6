So's well tap too close to So
=============================

Seen in the CI run of commit 301142d: the edge order row failed, with a
smallest gap of 0.63 ns at ff_hot and under 1 ns at tt, against 1 ns.

Cause. So's well tap had moved from e16 to e24, two delay points before So at
e26, and two points are about 0.6 ns at ff_hot. The nonoverlap bench, which
holds that gap, was not run after the move.

Fix. The tap is at e22, four points before So. The nonoverlap bench gives a
smallest gap of 1.13 ns at ff_hot and 1.35 ns at tt, and the stress bench on
the extracted core gives 0.590 V at tt, 0.572 V at ss_cold and 0.548 V at
ff_hot for the junction row.
