TAIBS datasheet
===============

TAIBS is a regulated 4.0 V gate-boost supply for the ADC input multiplexer of
a microcontroller, on SKY130. It pumps the boosted rail (vboost) from the 1.62
to 1.98 V core supply with a two-stage Fibonacci charge pump, clocked at
10 MHz, and holds it in skip mode: a StrongARM comparator compares a divider
of the rail with the 0.9 V reference at every falling clock edge, and a clock
gate lets the next period pump only when the rail is below its threshold,
vref x 44/10 = 3.96 V. The rail drives the gate of the mux's transmission
gate, which samples onto 2 pF with a low and flat on-resistance over the
whole input range.

The pump core (clock generator, drivers, switches, shifters and flying
capacitors) is drawn and extracted. The divider, comparator, controller and
mux switch are simulated on their schematics, and the controller is the
routed gate-level netlist of its RTL.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - core supply
   * - clk
     - input
     - VDD logic
     - 10 MHz clock
   * - rst_n
     - input
     - VDD logic
     - reset, active low
   * - en
     - input
     - VDD logic
     - pumping allowed when high
   * - vref
     - input
     - 0.9 V
     - regulation reference, decoupled by 2 pF inside
   * - vboost
     - output
     - 4.0 V
     - regulated rail
   * - ready
     - output
     - VDD logic
     - the rail is in regulation (power-good)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 10
     -
     - MHz
   * - Reference vref, through 1 kOhm
     -
     - 0.9
     -
     - V
   * - Load current on vboost
     - 0
     -
     - 3
     - uA
   * - Load capacitance on vboost
     -
     - 100
     -
     - pF

The characteristics below hold with the clock and the reference fed through
1 kOhm, the clock with 2 ns edges, and the rail loaded by 100 pF, the mux
switch sampling at 1 MS/s onto 2 pF and the stated current.

Power-up, reset and enable
--------------------------

Hold rst_n low until vdd is within its range. rst_n can be released as soon
as vdd reaches 1.62 V. While rst_n or en is low, or the clock has stopped,
the clock gate is shut, no period pumps, ready is low, and the rail is held
at ground by a clamp, which keeps a load on the idle rail from pulling it
below ground. The clamp empties
100 pF from 4 V in about a microsecond when en falls, drawing a few hundred
uA from the rail (taibs_railclamp's block bench). When both are high, every
period pumps until the comparator first finds the rail above its threshold,
and ready rises at the clock edge that follows that decision. From then on
the rail is held in skip mode and ready stays high until en or rst_n falls,
the clock stops, or more than 7 decisions in a row ask to pump (see
Overload).

If the clock stops, high or low, a missing-clock detector on vdd clears ready,
shuts the clock gate and turns the clamp on within 2 us of the last clock
edge, so the core idles in phase 2 and the rail is held at ground as in
reset. The detector trips 0.33 us after the last edge at ff_hot, 0.44 us at
tt and 0.68 us at ss_cold (0.25 to 0.89 us at the crossings of the ranges),
and never while the clock runs at 10 MHz, so the clock must not pause for
more than about 0.2 us. Once the clock runs again, the pump starts from the
clamped rail and ready returns after the comparator has found the rail below
its threshold and then above it.

When en rises again the pump starts from the clamped rail as from power-up,
and ready rises once the rail is back in regulation.

Overload
--------

The pump is a source with an output resistance of a few tens of kOhm, so a
load above what it can carry pulls the rail below regulation rather than
tripping anything. Every period then pumps, and the rail settles where the
pump's output resistance meets the load. Ready falls after more than 7
decisions in a row to pump (0.8 us at 10 MHz), and rises again at the first
decision that finds the rail above its threshold. Regulation from 0 to 3 uA
never pumps more than 2 periods in a row at any corner (row power_good_count
below), so the count leaves a margin of five decisions. A load step large
enough to pull the rail from its threshold below 3.84 V within those 0.8 us,
a few tens of uA beyond what the pump delivers, can leave ready high for up
to 0.8 us.
The rail stays in
regulation while the load, with the divider's 1 uA, is below
(Voc - 3.96 V) / Rout, with the open-circuit voltage and output resistance of
the model table below at each corner. At tt and 10 MHz the schematic core alone still
held 4.58 V at 10 uA (doc/frequency_load.rst, with its run), which gives a
load capability well above the 3 uA of the specification there. The other
corners were not swept. A short to ground is not characterised.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three corners (tt; ss at 1.62 V and
-40 C with high resistors and low capacitors; ff at 1.98 V and 85 C with low
resistors and high capacitors) and, for the output rows, five fixed-seed
mismatch samples at each. Typical is tt without mismatch, and is left blank
for the rows that are taken on the mismatch samples alone. The table is
written by scripts/results_tables.tcl from the sign-off run named below.

.. results: begin (scripts/results_tables.tcl)
Figures from the CI command, bash .ci/run, on a clean clone of commit 93777cb on 2026-12-26 with an empty HOME (SIGNOFF PASS on signoff/taibs.toml in 3289 s and SIGNOFF PASS on signoff/taibs_core.toml in 61 s, 58.1 minutes in all with the sign-off on 4 of 8 cores, 13,011 ngspice CPU-seconds).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - View
   * - Output low limit, ripple included, 0 to 3 uA with 100 pF, with mismatch
     - at least 3.84 V
     - 3.936
     - 
     - 3.972
     - V
     - extracted core
   * - Output high limit, ripple included, 0 to 3 uA with 100 pF, with mismatch
     - at most 4.16 V
     - 3.962
     - 
     - 4.024
     - V
     - extracted core
   * - Start-up from zero to 3.6 V into 100 pF and 3 uA
     - at most 25 us
     - 3.975
     - 5.592
     - 10.49
     - us
     - extracted core
   * - Ripple in regulation, peak to peak
     - at most 100 mV
     - 16.92
     - 38.94
     - 47.39
     - mV
     - extracted core
   * - Largest gate-source, gate-drain or drain-source voltage of any device
     - at most 5.5 V
     - 4.219
     - 4.593
     - 4.830
     - V
     - extracted core
   * - Switch on-resistance, highest over 0 to VDD
     - at most 500 ohm
     - 243.2
     - 278.6
     - 305.3
     - ohm
     - schematic
   * - Switch on-resistance spread, maximum minus minimum over 0 to VDD, as a share of the maximum
     - at most 50 %
     - 10.39
     - 12.21
     - 15.92
     - %
     - schematic
   * - Supply current in regulation at 3 uA load
     - at most 160 uA
     - 27.34
     - 27.34
     - 27.34
     - uA
     - extracted core
   * - Model start-up time against the transistors, magnitude of the error
     - at most 15 %
     - 2.997
     - 3.851
     - 3.851
     - %
     - model against extracted core
   * - THD of a full-scale sine sampled at 1 MS/s, model (stretch)
     - at most -70 dB
     - -99.03
     - -99.03
     - -99.03
     - dB
     - model
   * - Output from a 1.5 V supply (stretch)
     - at least 3.8 V
     - 3.827
     - 
     - 3.827
     - V
     - extracted core
   * - Mean regulated output at the typical corner
     - 3.84 to 4.16 V
     - 3.975
     - 3.975
     - 3.975
     - V
     - extracted core
   * - Mean regulated output at every corner
     - 3.84 to 4.16 V
     - 3.962
     - 3.975
     - 3.985
     - V
     - extracted core
   * - Failures of the self-checking logic bench around the model
     - at most 0
     - 0
     - 0
     - 0
     - count
     - RTL
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - 0
     - 0
     - count
     - RTL
   * - Worst setup or hold slack at the slow corner, 5% derate
     - at least 0 ns
     - 0.9981
     - 0.9981
     - 0.9981
     - ns
     - routed
   * - Worst setup or hold slack at the fast corner, 5% derate
     - at least 0 ns
     - 0.2330
     - 0.2330
     - 0.2330
     - ns
     - routed
   * - Routing violations after detailed routing
     - at most 0
     - 0
     - 0
     - 0
     - count
     - routed
   * - Smallest gap in the edge order of either phase, taps of the non-overlap generator
     - at least 1 ns
     - 1.134
     - 1.345
     - 1.736
     - ns
     - schematic
   * - Dead time between the phases, shortest
     - at least 3 ns
     - 3.453
     - 4.247
     - 6.084
     - ns
     - schematic
   * - Dead time between the phases, longest
     - at most 8 ns
     - 4.375
     - 5.371
     - 7.588
     - ns
     - schematic
   * - Comparator kick at the divider tap
     - at most 2.5 mV
     - 2.187
     - 2.187
     - 2.187
     - mV
     - schematic
   * - Largest forward bias of any source or drain junction lasting 5 ns or longer, once VDD is in range, power-up and start-up included
     - at most 0.6 V
     - 0.5445
     - 0.5463
     - 0.5851
     - V
     - extracted core
   * - Largest forward charge of any source or drain junction in one clock period, once VDD is in range, power-up and start-up included
     - at most 350 fC
     - 92.41
     - 154.6
     - 190.3
     - fC
     - extracted core
   * - Largest source-gate voltage of S1, Sf, S12 or So while it must block, start-up from zero and the skips of regulation that follow
     - at most 0.5 V
     - 0.4526
     - 0.4838
     - 0.4847
     - V
     - extracted core
   * - t2 above the rail when So's gate first reaches 0.5 V below the rail, smallest over all packets
     - at least 0 V
     - 0.3501
     - 0.5982
     - 0.6438
     - V
     - extracted core
   * - t2 above the rail when So's gate first reaches 0.5 V below the rail, smallest over the packets of start-up
     - at least 0 V
     - 0.3450
     - 0.5758
     - 0.7344
     - V
     - extracted core
   * - Rail's peak after start-up, where the first skip comes one decision late
     - at most 4.16 V
     - 3.980
     - 4.036
     - 4.075
     - V
     - extracted core
   * - Model restart time after en was low for 1.5 us in regulation, against the transistors' start-up from zero, magnitude of the error
     - at most 15 %
     - 2.997
     - 3.851
     - 3.851
     - %
     - model against extracted core
   * - Largest on-resistance of the model's fitted Ron(Vin) table, model
     - at most 500 ohm
     - 298.3
     - 
     - 298.3
     - ohm
     - model
   * - Lowest rail while ready is high, start-up into regulation
     - at least 3.84 V
     - 3.960
     - 3.987
     - 4.004
     - V
     - extracted core
   * - Lowest rail while ready is high, regulation at 3 uA until the clock stops and ready falls
     - at least 3.84 V
     - 3.934
     - 3.957
     - 3.970
     - V
     - extracted core
   * - Time from the last clock edge to ready falling, clock stopped low in regulation at 3 uA
     - at most 2 us
     - 0.3286
     - 0.4375
     - 0.6837
     - us
     - extracted core
   * - Time from a step to 60 uA, beyond what the pump delivers, to ready falling, from regulation at 3 uA
     - at most 2 us
     - 0.6483
     - 0.7475
     - 0.8472
     - us
     - extracted core
   * - Longest run of consecutive pumping periods in regulation from 0 to 3 uA, against ready's count of 7
     - at most 7
     - 1.000
     - 1.000
     - 2.000
     - count
     - extracted core
   * - Pump core alone, start-up from zero to 3.6 V into 100 pF and 3 uA
     - at most 25 us
     - 3.831
     - 5.435
     - 10.04
     - us
     - extracted
   * - Largest source-gate voltage of S1, Sf, S12 or So while it must block, the core alone from the supply's ramp through start-up
     - at most 0.5 V
     - 0.3677
     - 0.4479
     - 0.4479
     - V
     - extracted

.. results: end

Model
-----

model/ holds a timed real-number SystemVerilog model of taibs_top for chip
simulation. Its parameters are fitted at each corner by the model bench from
block simulations of that corner, and its start-up, and its restart after
en was low for 1.5 us in regulation, are compared with the transistors'
start-up from zero in the same run. The pump is an open-circuit voltage and an
output resistance, both tables against the rail, fitted by holding the
extracted core's rail at 0.5 to 4.0 V. The skip threshold is the reference
over the divider's ratio, with the comparator's offset, and every falling
clock edge gives one decision after the comparator's delay and at most one
packet. While en or rst_n is low, or the model's missing-clock detector
finds the clock stopped, the rail clamp is on, as taibs_railclamp is on the
chip: the rail is emptied through the clamp's current against the rail, a
table fitted by sweeping the rail across the clamp from 0 to 4.4 V with its
gate on, and taken exactly segment by segment together with the divider and
the load. A rail left in regulation is so emptied while en is low, and the
model restarts from it as the chip does, as from power-up. The mux switch is
a Ron(Vin) table, fitted with its gate at the threshold, sampling onto its
2 pF hold capacitor. Every figure the model
makes is a model figure: the thd row, for example, covers only the tracking
error that Ron(Vin) leaves on the hold capacitor, not charge injection or the
hold capacitor's own nonlinearity.

.. model: begin (scripts/results_tables.tcl)
Parameters fitted in the same run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Skip threshold at the rail
     - 3.962
     - 3.960
     - 3.964
     - V
   * - Comparator delay
     - 4.181
     - 5.751
     - 3.453
     - ns
   * - Comparator offset at the tap, systematic
     - 0.4440
     - 0.03585
     - 0.8174
     - mV
   * - Output capacitance of TAIBS on the rail
     - 0.9447
     - 0.8335
     - 1.063
     - pF
   * - Divider resistance
     - 4.245
     - 4.543
     - 3.869
     - MOhm
   * - Open-circuit voltage at a 4.0 V rail
     - 4.891
     - 4.273
     - 5.431
     - V
   * - Output resistance at a 4.0 V rail
     - 35.42
     - 39.79
     - 31.97
     - kOhm
   * - Largest Ron of the switch table
     - 271.6
     - 236.4
     - 298.3
     - ohm
   * - Rail clamp's current at a 4.0 V rail
     - 0.4658
     - 0.3387
     - 0.5812
     - mA
   * - Rail clamp's resistance at 0.1 V
     - 1081
     - 1168
     - 1038
     - ohm

.. model: end

Curves
------

The start-up, regulation and Ron curves below come from the same sign-off
run as the tables above, drawn from its runs by doc/datasheet_plots.py
(``make plots``). The frequency-load plane has a run of its own, given in
doc/frequency_load.rst, and the layout is drawn by doc/layout_png.py from
the GDS that make layout writes.

.. figure:: startup.png

   Start-up from zero into 100 pF and 3 uA at three corners.

.. figure:: regulation.png

   The rail in regulation at tt, with no load and then 3 uA.

.. figure:: ron.png

   Mux switch on-resistance against input voltage, gate rail at 3.84 V.

.. figure:: frequency_load.png

   The core's output against clock frequency and load at tt, schematic core
   alone.

.. figure:: taibs_core_layout.png

   The pump core's layout.
