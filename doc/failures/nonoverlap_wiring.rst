Non-overlap generator wiring
============================

Seen in the first core bench at tt: the input clock was held at 1.63 V, and
once that was mended, b1 was high in phase 1.

Cause. The input inverter's ports were swapped, so it drove the clock input.
The b1 tap then had one inversion too many.

Fix. Port order as the inverter defines it, and the b1 tap through two
inverters. The nonoverlap bench prints each gap of the edge order, positive
when the order holds.
