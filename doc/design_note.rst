Design note: from the 0.35 um pump to SKY130
=============================================

TAIBS carries the pump of *Novel charge pump architecture with Fibonacci stage*
(D. Vinko, doctoral thesis, University of Osijek, 2012, in Croatian) from the
thesis's 0.35 um CMOS process to SKY130. The thesis pumped an unregulated
output with NMOS charge-transfer switches from a 1.8 V, 1 MHz clock on 15 pF
and 60 pF capacitors. TAIBS has to hold a regulated 4.0 V rail from a 1.62 to
1.98 V core supply at 10 MHz, with every device below 5.5 V. This note lists
what we changed and why.

Process and devices
-------------------

The thesis used the 5 V NMOS of its process (0.7 V threshold, body factor
1.05). SKY130's nearest device is the g5v0d10v5 family. Its thresholds are
higher at the cold corner: 0.94 V for the NMOS and 1.16 V for the PMOS at
ss, -40 C (a constant-current sweep of 10 um / 0.5 um devices on the kit's
models, made outside the project's benches while sizing). With
1.62 V of clock, an NMOS follower or a diode-connected NMOS on a pump node
loses most of the supply, and the plan's review showed that such a pump does
not start at ss_cold (design review, finding 1).

Every switch that sees more than VDD is therefore a g5v0d10v5 PMOS whose
n-well follows the higher of its two terminals (section 4.3 of the thesis
gives the modified CTS idea of driving each transfer gate from a higher
node). The gate is driven by a cascode CVSL shifter (section 5.4) that runs
from that same well, so each switch gets its full gate drive from the first
clock edge without depending on the output rail. The shifter's pull-downs are
thin-oxide NMOS behind a thick-oxide cascode whose gate sits at VDD, so no
device of the shifter sees its whole local rail.

Topology
--------

Two Fibonacci stages give an ideal ratio of three, 4.86 V at 1.62 V. The
thesis's four-stage chain would exceed the 5.5 V device limit at the top of
the supply range. The stages use 5 pF cap_mim_m3_1 capacitors, four
25 um x 25 um units each, with the bottom plates on the driven nodes (b1 and
b2). At 10 MHz this gives an output resistance of about 40 kOhm, against the
thesis's 15 pF at 1 MHz (about 130 kOhm for the same structure), in a tenth
of the capacitor area.

Well reservoirs
---------------

The first run of the core bench at tt did not pump beyond 2.9 V. When a
switch turns off, both of its terminals are still equal, so the well selector
is off, and the shifter takes the whole gate charge (about 60 fF for the
30 um switches) out of the few tens of fF on the well. The well collapsed to
about 1 V, the gate followed it, and S1 returned C1's charge to VDD as soon as
b1 rose. Each switch now has a 1 pF MIM capacitor from its well to ground.
The well then works as a peak detector of the higher terminal, and the
shifter's gate charge costs it a droop of a few percent (failure note
*Well collapse at turn-off*).

Edge order
----------

The thesis's two-phase generator (section 2.5) gives one dead time between
two phases. TAIBS needs a fixed order inside each phase (S12 and Sg off, b1
falls, S1 and Sf on, So on; then the reverse), because Sf conducting while t1
is still high lifts t2 toward 6 V. The non-overlap generator has two
cross-coupled NOR chains of eight long-channel inverters and takes each
switch from its own tap. b1 rises early in phase 2 and falls only at the end
of the chain, after S12 and Sg are off. The dead time is 5.0 ns at tt, 7.1 ns
at ss_cold and 4.0 ns at ff_hot (nonoverlap bench, in the sign-off run of
2026-12-24 that the README names).

Regulation
----------

The thesis's pumps were unregulated. TAIBS regulates by skipping clock
periods. A StrongARM comparator clocked by the ungated clock compares the
divider tap with the 0.9 V reference at each falling edge. Its decision goes
through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1), whose latch
is open while the clock is low, so one decision allows at most one packet in
the next high phase. The divider is 44 equal res_high_po units, ten below the
tap, with a matched 1.0 pF / 3.4 pF MIM divider beside it so that the
comparator's kick at the 0.7 MOhm tap stays small.

Simulation
----------

The whole circuit is simulated with ngspice's Gear integration. With the
default trapezoidal rule and a 1 ns step, ringing at the internal nodes of the
kit's flip-flop cleared the ready flag for single clock phases
(failure note *Trapezoidal ringing in the flip-flop*).
