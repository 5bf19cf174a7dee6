Output over the frequency-load plane
====================================

The pump core's output and series resistance over clock frequency and load
are swept outside CI with ``make sweep``. The sweep runs the schematic core
alone at tt (1.8 V, 27 C) through ``signoff sim`` on
signoff/sweep/taibs_sweep.toml, one run of benches/sweep/core_load.sp for each
clock frequency and load current. Each run starts from a rail precharged near
its expected level, loads it with 10 pF and a current source, and averages
the last 10 clock periods. meas/sweep.tcl then collects the tables, and
doc/frequency_load.py draws frequency_load.png from them.

Series resistance
-----------------

meas/rseries.tcl reads the two load points from ngspice raw files, ascii or
binary, one plot a load point, in one file or in two. It averages the rail
and the load current over the last whole clock periods of each plot and takes
R = (V1 - V2)/(I2 - I1). The same command prints the charge-multiplication
formula of *Novel charge pump architecture with Fibonacci stage* (section 3.4,
eq. 3-83 and 3-87),

   R = sum over i = 1..N of F(N-i)^2 / (f C_i),

and the ratio of the two. The Fibonacci numbers there start with F(0) = F(1)
= 1: the six-stage example of the same section sums 8, 5, 3, 2, 1 and 1
squared to 104/(f C). For our two stages both multipliers are F(1) = F(0) = 1,
and that is what the pump does: in phase 2 C1 hands a charge q to C2, in
phase 1 C2 hands q to the rail while S1 puts q back on C1, so each capacitor
moves q for each q delivered. With C1 = C2 = 4 x 2 fF/um2 x (25.15 um)^2 =
5.06 pF at tt, the formula gives 2/(f C), 39.5 kOhm at 10 MHz.

The tests (tests/rseries.test) simulate an ideal two-stage pump with ``sw``
switches, C1 = 10 pF, C2 = 20 pF and 50 pF on the rail, at 5 and 25 uA. The
formula gives 15 kOhm; the measurement must come within 3% above it (the
rail's ripple adds about 1%) and extrapolate to 3 VDD at no load. The same
answer must come from the binary and the ascii file, from the load points in
either order, and from one file a point. A missing, truncated or wrongly
headed raw file fails.

meas/thd.tcl, the spectrum measurement behind the thd bench, is tested in
tests/thd.test.

The run
-------

.. list-table::
   :widths: 20 80

   * - Date
     - 2026-12-24, 19:24 to 19:37 UTC (12 min 47 s of wall time, two runs at once)
   * - Commit
     - db00816 (the sweep's own files not yet committed)
   * - Command
     - ``make sweep SWEEP_OUT=build/helper_meas/sweep_make PYTHON=/tmp/plotenv/bin/python``
   * - Corner
     - tt, VDD = 1.8 V, 27 C, schematic core
   * - Failures
     - none: all 20 runs finished and every resistance was measured

Rail voltage, averaged over the last 10 periods:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Clock
     - 0 uA
     - 3 uA
     - 6 uA
     - 10 uA
   * - 2 MHz
     - 4.969 V
     - 4.422 V
     - 3.869 V
     - 3.127 V
   * - 5 MHz
     - 4.966 V
     - 4.749 V
     - 4.522 V
     - 4.223 V
   * - 10 MHz
     - 4.965 V
     - 4.852 V
     - 4.739 V
     - 4.582 V
   * - 15 MHz
     - 4.957 V
     - 4.878 V
     - 4.799 V
     - 4.695 V
   * - 20 MHz
     - 4.941 V
     - 4.876 V
     - 4.811 V
     - 4.725 V

Series resistance from the 0 and 10 uA points:

.. list-table::
   :header-rows: 1
   :widths: 20 27 27 26

   * - Clock
     - Measured
     - Formula
     - Ratio
   * - 2 MHz
     - 184.2 kOhm
     - 197.6 kOhm
     - 0.932
   * - 5 MHz
     - 74.3 kOhm
     - 79.1 kOhm
     - 0.940
   * - 10 MHz
     - 38.3 kOhm
     - 39.5 kOhm
     - 0.968
   * - 15 MHz
     - 26.3 kOhm
     - 26.4 kOhm
     - 0.996
   * - 20 MHz
     - 21.6 kOhm
     - 19.8 kOhm
     - 1.094

.. image:: frequency_load.png

Reading the results
-------------------

Up to 15 MHz the core stays within 7% of the slow-switching formula, and at
20 MHz it is 9% above it. There the half period is 25 ns, of which the dead
times and the edge order take several ns, and the switches no longer finish
the transfer, so the resistance stops falling as 1/f.

Below 15 MHz the core measures lower than the formula, by up to 7% at 2 MHz.
The unloaded rail is 4.97 V, not 3 VDD = 5.4 V, because So's shifter runs
from the rail and draws a charge from it every period. We expect that draw to
shrink as the rail falls, which would flatten the slope, but we have not
checked this separately. The slope also grows a little with the load: at
10 MHz it is 37.7 kOhm between 0 and 3 uA and 39.1 kOhm between 6 and 10 uA,
so the figures above depend on the pair of points.

Only tt and the schematic were swept. The corners, the extracted core and the
supply range are not covered.
