So's junctions early in start-up and at the phase 2 edge
========================================================

Seen in the stress bench: the largest forward bias lasting 5 ns or longer was
1.04 V at ss_cold and 0.92 V at ff_hot, on the drain of the PMOS of So's gate
shifter, early in start-up. Once that was mended, the stress bench at ss_cold
on the extracted core showed So's well 0.69 V below both t2 and the rail for
5 to 6 ns after every phase 2 edge, and the schematic showed the well 0.65 V
below t2 for 25 ns of each phase 2 early in start-up. The design review of
these changes then found So's well moved to t2 at e16 while t2 was still up
to 1 V below the rail, for 4.5 ns, in start-up with the 3 uA load.

Cause. So's native follower was fed from VDD. While the rail was still below
VDD it lifted So's gate above the rail, and the gate forward-biased the drain
of the shifter's PMOS, whose n-well is the rail. Early in start-up t2 stays
above the rail in phase 2 by less than the threshold of the cross-coupled
pair, so nothing held the well up to t2. The well's shifter ran from the well
and took the charge for its output from it at each phase 2 edge. And the
well's tap had stayed at e16 when So moved to e26.

Fix. So's follower is fed from the rail. A diode-connected native device from
t2 holds the well within a threshold of t2. The well's shifter runs from the
rail. The well's tap moved to e22, four delay points before So (at e24 the
edge order's gap between the two fell to 0.63 ns at ff_hot). With the tap at
e24 the stress bench on the extracted core gave 0.590 V at tt, 0.572 V at
ss_cold and 0.548 V at ff_hot, against the 0.6 V of the junction row, and
the core bench with 3 uA at ss_cold kept the well within 0.06 V of the rail
and 0.50 V of t2, as it did with the tap at e20.

Earlier attempts, each in the stress bench at ss_cold: timed well selectors
alone (0.74 V on So's t2 side), a cross-coupled pair on wso with So's shifter
on the rail (1.04 V, on the shifter's PMOS drain), and the follower fed from
the rail with its layout route shorted t2 to the rail, which was withdrawn.
The follower from the rail alone gave 0.65 V on the schematic, with the well
floating below t2 in phase 2, which the native clamp then mended.
