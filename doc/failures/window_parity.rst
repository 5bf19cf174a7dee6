S12 well window in the wrong phase
==================================

Seen in the core bench at tt: in phase 1 ws12 sat on t1, a volt below t2, and
in phase 2 on t2, below t1.

Cause. The non-overlap generator decodes each window from two points of one
delay line. Even points follow the clock and odd points are inverted. The
S12 well window took a NOR of two odd points, which gives a phase 1 window.

Fix. An AND of the two odd points. The generator's header comment now says
which parity gives which phase.
