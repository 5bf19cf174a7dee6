Trapezoidal ringing in the flip-flop
====================================

Seen in the whole circuit at tt: the ready flag fell for single clock phases
while its D input and reset were high. The ctrl block alone, at a 0.1 ns step,
was clean.

Cause. With the trapezoidal rule and a 1 ns step, internal nodes of the kit's
sky130_fd_sc_hd__dfrtp_1 rang from step to step, and the slave latch lost its
state.

Fix. Every simulation uses Gear integration (method=gear in the sign-off
configuration's spice options). A 2 us run of the core took about half as
long again with Gear as with the trapezoidal rule.
