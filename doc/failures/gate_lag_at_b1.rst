Switch gates lagging t1 when b1 rises
=====================================

Seen in the core bench at tt, on the first cut of the new switch scheme: S1
and Sf showed 0.6 to 0.65 V of source-gate voltage in every period, for about
0.3 ns, just as b1 rose.

Cause. With t1 floating, C1 is nearly unloaded and the b1 driver swung it in
0.2 ns. The gates follow t1 through their shifters' PMOS and could not keep
up with an edge that fast.

Fix. The stage before the b1 output devices is weak (1 um / 0.5 um PMOS), so
that b1 takes about 1 ns to swing. The output devices, which carry C1's
charge, are unchanged. The lag fell below 0.35 V at every corner (core bench).
