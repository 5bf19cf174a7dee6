Comparator deciding before So was off
=====================================

Seen in the design review of the first cut: the comparator decided 5.4 ns
(ff_hot) to 8.5 ns (ss_cold) before So turned off, so it sampled a rail about
3 mV above where the packet settled at ss_cold.

Cause. The comparator took the falling clock edge directly, and So's tap sat
late in the old generator's chain.

Fix. So now turns off at the first point of the delay line, and the
comparator's strobe runs through two long-channel inverters, which add 2.3 ns
at tt and more at ss_cold. The decision comes after So's gate is up.
