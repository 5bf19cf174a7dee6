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
     - the rail has reached regulation since en rose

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
as vdd reaches 1.62 V. While rst_n or en is low the clock gate is shut, no
period pumps, and ready is low. When both are high, every period pumps until
the comparator first finds the rail above its threshold, and ready rises at
the clock edge that follows that decision. From then on the rail is held in
skip mode and ready stays high until en or rst_n falls.

With en low the pump stops and the rail decays at the rate set by its load.
Pull en low only for short pauses with a loaded rail: after a long pause
under load, the pump's inner nodes are left in a state that has not been
characterised (signoff/pending, en_low_under_load).

Overload
--------

The pump is a source with an output resistance of a few tens of kOhm, so a
load above 3 uA pulls the rail below regulation rather than tripping
anything. Every period then pumps, ready stays high, and the rail settles
where the pump's output resistance meets the load. The frequency-load plane
below gives the rail against load and clock frequency. A short to ground is
not characterised.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three corners (tt; ss at 1.62 V and
-40 C with high resistors and low capacitors; ff at 1.98 V and 85 C with low
resistors and high capacitors) and, for the output rows, five fixed-seed
mismatch samples at each. Typical is tt without mismatch. The table is
written by scripts/results_tables.tcl from the sign-off run named below.

.. results: begin (scripts/results_tables.tcl)
.. results: end

Model
-----

model/ holds a timed real-number SystemVerilog model of taibs_top for chip
simulation. Its parameters are fitted at each corner by the model bench from
block simulations of that corner, and its start-up is compared with the
transistors' in the same run. The pump is an open-circuit voltage and an
output resistance, both tables against the rail, fitted by holding the
extracted core's rail at 0.5 to 4.0 V. The skip threshold is the reference
over the divider's ratio, with the comparator's offset, and every falling
clock edge gives one decision after the comparator's delay and at most one
packet. The mux switch is a Ron(Vin) table, fitted with its gate at the
threshold, sampling onto its 2 pF hold capacitor. Every figure the model
makes is a model figure: the thd row, for example, covers only the tracking
error that Ron(Vin) leaves on the hold capacitor, not charge injection or the
hold capacitor's own nonlinearity.

.. model: begin (scripts/results_tables.tcl)
.. model: end

Curves
------

.. figure:: startup.png

   Start-up from zero into 100 pF and 3 uA at three corners.

.. figure:: regulation.png

   The rail in regulation at tt, with no load and then 3 uA.

.. figure:: ron.png

   Mux switch on-resistance against input voltage, gate rail at 3.84 V.

.. figure:: taibs_core_layout.png

   The pump core's layout.
