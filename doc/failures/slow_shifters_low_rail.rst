Shifters too slow on a low rail early in start-up
=================================================

Seen in the core bench at every corner: while the rail was below about 2 V,
S12 did not turn off before b1 fell, So did not turn off before Sg grounded
b2, and at ss_cold Sf was still on when Sg turned on. The blocking figures
reached 1.0 to 1.2 V.

Cause. Each shifter runs from a pump node, and early in start-up those nodes
are near or below VDD. A thick-oxide PMOS (|Vth| about 1.16 V at ss_cold)
with that little gate drive cannot lift a switch gate in a few ns. With the
shifter PMOS at 0.6 um it took 5.5 ns at tt from a VDD rail.

Fix. The shifter PMOS went to 2 um, which still loses to the pull-downs on a
5.1 V rail at ss_cold. Each switch gate also has a native NMOS follower from
VDD, on while its switch is off. It holds the gate within about 0.5 V of VDD
until the shifter takes it higher, and is then cut off.
