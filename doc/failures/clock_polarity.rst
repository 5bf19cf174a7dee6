Inverted clock from the input buffer
====================================

Seen in the whole circuit at tt: the comparator and the clock gate ran half a
period off, so the comparator sampled at the rising edge.

Cause. The Schmitt trigger inverts, and taibs_clkin had two more inverters
after it, three inversions in all.

Fix. One output inverter. The clkin bench prints the delay of each edge, so a
swapped polarity shows as a delay near 50 ns.
