# TAIBS

TAIBS is a regulated 4.0 V gate-boost supply for the ADC input multiplexer of
a microcontroller, on SKY130. It makes the boosted rail (vboost) from the 1.62
to 1.98 V core supply with a two-stage Fibonacci charge pump on 5 pF MIM
capacitors, clocked at 10 MHz. The pump's transfer switches are modified
charge-transfer switches: thick-oxide PMOS devices whose wells are held on
their higher terminal by transistors, each driven by its own cascode CVSL
level shifter powered from the terminal that it must block, so every switch
has full gate drive from the first clock edge. A
StrongARM comparator compares a res_high_po divider of the rail with the 0.9 V
reference at every falling clock edge, and a clock gate skips the periods that
are not needed. Ready is a power-good flag: a missing-clock detector clears
it when the clock stops, and it also falls after more than 7 decisions in a
row to pump. While en or rst_n is low a clamp holds the idle rail at ground.
The rail's load is the mux's transmission gate, whose thick-oxide NMOS gate
is driven from vboost.

```
 clk --1k--> taibs_clkin --ck--+--> taibs_clkwatch --lost--+   +
                               |                           |   |
 rst_n, en --> taibs_ctrl <----+---------------------------+   v
                 |  ^ below     gclk       +------------ taibs_core ------------+
           ready v  |           +--------> | taibs_nonoverlap, b1 and Sg drivers |
                    |                      | S1, Sf, S12, So: taibs_switch       |   vboost
 vref --1k-> taibs_comparator <-- tap --+  |   each with its own taibs_cvsl      |--+--> 100 pF, load
                                        |  | C1 (t1, b1), C2 (t2, b2)            |  |
                                        |  +-------------------------------------+  |
                                        +------------ taibs_divider <---------------+
                                                                                    +--> taibs_muxsw -> 2 pF
 en, rst_n --> taibs_railclamp (rail to ground while idle) -------------------------+
```

## Results

The pump core is drawn (layout/taibs_core.tcl) and extracted in every run,
and every whole-circuit bench (regulation, startup, stress, model) simulates
that extraction with the other blocks on their schematics. signoff reports
such a mixed netlist as "schematic"; the View column below says which part is
extracted. Rows with mismatch take five fixed-seed samples at each corner,
and the worst corner is given. The tables are written by
scripts/results_tables.tcl from the sign-off run's figures, which are kept in
doc/results/; doc/datasheet.rst gives the minimum, typical and maximum of
each row.

<!-- results: begin (scripts/results_tables.tcl) -->
Figures from the CI command, bash .ci/run, on a clean clone of commit 93777cb on 2026-12-26 with an empty HOME (SIGNOFF PASS on signoff/taibs.toml in 3289 s and SIGNOFF PASS on signoff/taibs_core.toml in 61 s, 58.1 minutes in all with the sign-off on 4 of 8 cores, 13,011 ngspice CPU-seconds).

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| Output low limit, ripple included, 0 to 3 uA with 100 pF, with mismatch | at least 3.84 V | 3.936 V | ff_hot, sample 4 | extracted core |
| Output high limit, ripple included, 0 to 3 uA with 100 pF, with mismatch | at most 4.16 V | 4.024 V | ff_hot, sample 1 | extracted core |
| Start-up from zero to 3.6 V into 100 pF and 3 uA | at most 25 us | 10.49 us | ss_cold | extracted core |
| Ripple in regulation, peak to peak | at most 100 mV | 47.39 mV | ff_hot | extracted core |
| Largest gate-source, gate-drain or drain-source voltage of any device | at most 5.5 V | 4.830 V | ff_hot | extracted core |
| Switch on-resistance, highest over 0 to VDD | at most 500 ohm | 305.3 ohm | ff_hot | schematic |
| Switch on-resistance spread, maximum minus minimum over 0 to VDD, as a share of the maximum | at most 50 % | 15.92 % | ss_cold | schematic |
| Supply current in regulation at 3 uA load | at most 160 uA | 27.34 uA | tt | extracted core |
| Model start-up time against the transistors, magnitude of the error | at most 15 % | 3.851 % | tt | model against extracted core |
| THD of a full-scale sine sampled at 1 MS/s, model (stretch) | at most -70 dB | -99.03 dB | tt | model |
| Output from a 1.5 V supply (stretch) | at least 3.8 V | 3.827 V | tt vdd=1.5 | extracted core |
| Mean regulated output at the typical corner | 3.84 to 4.16 V | 3.975 V | tt | extracted core |
| Mean regulated output at every corner | 3.84 to 4.16 V | 3.962 V | ss_cold | extracted core |
| Failures of the self-checking logic bench around the model | at most 0 | 0 | tt | RTL |
| Outputs unknown after reset in Icarus | at most 0 | 0 | tt | RTL |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | 0.9981 ns | tt | routed |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | 0.2330 ns | tt | routed |
| Routing violations after detailed routing | at most 0 | 0 | tt | routed |
| Pump core alone, start-up from zero to 3.6 V into 100 pF and 3 uA | at most 25 us | 10.04 us | ss_cold | extracted |

Rows of the project's own, from the same run:

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| Smallest gap in the edge order of either phase, taps of the non-overlap generator | at least 1 ns | 1.134 ns | ff_hot | schematic |
| Dead time between the phases, shortest | at least 3 ns | 3.453 ns | ff_hot | schematic |
| Dead time between the phases, longest | at most 8 ns | 7.588 ns | ss_cold | schematic |
| Comparator kick at the divider tap | at most 2.5 mV | 2.187 mV | tt | schematic |
| Largest forward bias of any source or drain junction lasting 5 ns or longer, once VDD is in range, power-up and start-up included | at most 0.6 V | 0.5851 V | ss_cold | extracted core |
| Largest forward charge of any source or drain junction in one clock period, once VDD is in range, power-up and start-up included | at most 350 fC | 190.3 fC | ff_hot | extracted core |
| Largest source-gate voltage of S1, Sf, S12 or So while it must block, start-up from zero and the skips of regulation that follow | at most 0.5 V | 0.4847 V | ff_hot | extracted core |
| t2 above the rail when So's gate first reaches 0.5 V below the rail, smallest over all packets | at least 0 V | 0.3501 V | ss_cold | extracted core |
| t2 above the rail when So's gate first reaches 0.5 V below the rail, smallest over the packets of start-up | at least 0 V | 0.3450 V | ss_cold | extracted core |
| Rail's peak after start-up, where the first skip comes one decision late | at most 4.16 V | 4.075 V | ff_hot | extracted core |
| Model restart time after en was low for 1.5 us in regulation, against the transistors' start-up from zero, magnitude of the error | at most 15 % | 3.851 % | tt | model against extracted core |
| Largest on-resistance of the model's fitted Ron(Vin) table, model | at most 500 ohm | 298.3 ohm | ff_hot | model |
| Lowest rail while ready is high, start-up into regulation | at least 3.84 V | 3.960 V | ss_cold | extracted core |
| Lowest rail while ready is high, regulation at 3 uA until the clock stops and ready falls | at least 3.84 V | 3.934 V | ss_cold | extracted core |
| Time from the last clock edge to ready falling, clock stopped low in regulation at 3 uA | at most 2 us | 0.6837 us | ss_cold | extracted core |
| Time from a step to 60 uA, beyond what the pump delivers, to ready falling, from regulation at 3 uA | at most 2 us | 0.8472 us | ff_hot | extracted core |
| Longest run of consecutive pumping periods in regulation from 0 to 3 uA, against ready's count of 7 | at most 7 | 2.000 | ss_cold | extracted core |
| Largest source-gate voltage of S1, Sf, S12 or So while it must block, the core alone from the supply's ramp through start-up | at most 0.5 V | 0.4479 V | tt | extracted |

<!-- results: end -->

Every row is met, the two stretch rows included. signoff/pending holds the
verification cost, missed after three recorded attempts
(doc/verification_cost.rst), and the parts not built yet: the model in skip
mode, the drawn divider and comparator, the LEF views and the negative
companion pump. The closest margins are the junction row (15 mV, at
ss_cold), the switch-blocking row over start-up and skips (15 mV, at ff_hot)
and the stretch row for a 1.5 V supply (27 mV).

## Running it

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. Besides it, the project uses ngspice 45, tclsh 8.6
with tcllib, Magic, Icarus Verilog (iverilog -g2012), Yosys with read_slang,
OpenROAD and its flow scripts under `$FLOW_HOME` (/opt/orfs/flow by default),
and the sky130A kit under `$PDK_ROOT`. The datasheet's plots need a Python
with matplotlib (`make plots PYTHON=...`).

| Command | What it does |
|---|---|
| `make typical` | the whole circuit at tt in about five minutes: regulation from 0 to 3 uA and back, ready through a clock stop and an overload |
| `make test` | the Tcl tests, the core's layout, then `signoff run` on every configuration in signoff/ (the CI test command) |
| `make bench BENCH=ron CORNER=ss_cold` | one bench at one corner |
| `make results RUN="..."` | the README's and the datasheet's tables from the last sign-off run in build/signoff, which RUN names |
| `make cost` | the CPU-seconds of every ngspice run of the last sign-off run, from the runs' own statistics (doc/verification_cost.rst) |
| `make review-runs` | the runs that the design review asks for outside CI |
| `make layout` | draws the pump core into build/layout with Magic (make test does this first) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `make divider` | types out the divider netlist from its script |
| `make ctrl-netlist` | types out taibs_ctrl's netlist from the flow's routed netlist of its RTL |
| `make plots` | the datasheet's curves, drawn into doc/ from the last sign-off run in build/signoff |
| `make sweep` | the core's output over clock frequency and load at tt, outside CI (doc/frequency_load.rst) |
| `make en-low` | the stress bench with en held low for 100 us from regulation under load, at ss_cold and ff_hot, outside CI (doc/design_review.rst) |

CI runs `bash .ci/run`, which installs what is missing, runs `make test` and
prints the run's total ngspice CPU-seconds. `make test` runs the sign-off
with half of the machine's cores (`JOBS`), because every run slows down
steeply once more simulate together (doc/verification_cost.rst).
Magic draws the core; `$PYTHON_EXE doc/layout_png.py` redraws the layout
picture in doc/ from its GDS.

## Ports of taibs_top

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | core supply |
| clk | input | VDD logic | 10 MHz clock, through the bench's 1 kOhm |
| rst_n | input | VDD logic | reset, active low |
| en | input | VDD logic | pumping allowed when high |
| vref | input | 0.9 V | regulation reference, decoupled by 2 pF inside |
| vboost | output | 4.0 V | regulated rail |
| ready | output | VDD logic | the rail is in regulation (power-good) |

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; taibs_divider.spice is typed out by scripts/divider_netlist.tcl and taibs_ctrl.spice by flow/ctrl_netlist.tcl |
| benches/ | the row benches: ngspice decks, and Tcl command benches (stress, model, thd, logic, flow) |
| benches/blocks/ | one small deck for each block, showing it working on its own |
| benches/fragments/ | circuit fragments that the row benches include (cells, fixture, blocking windows, stress circuit, en-low circuit) |
| model/ | the real-number SystemVerilog model of taibs_top and the mux switch, with the benches that the model and thd benches run |
| rtl/ | taibs_ctrl in SystemVerilog, and its logic bench and reset test (rtl/tb/) |
| flow/ | the OpenROAD flow's configuration and constraints for taibs_ctrl, its timing script, and the script that types out cells/taibs_ctrl.spice |
| meas/ | Tcl measurements: the pump's series resistance from two load points, THD, and the frequency-load sweep's tables |
| layout/ | taibs_core.tcl, the Magic script that draws the pump core from the kit's device generators |
| scripts/ | Tcl: the stress bench's netlist reading and measurements, the helpers that the command benches and scripts share, the divider's generator, the results tables' writer, the cost of a run's simulations and the comparison of two runs' figures |
| tests/ | tcltest suites (`tclsh tests/all.tcl`), their cases, and the planted faults (tests/faults/) |
| signoff/ | the sign-off configurations (taibs.toml, taibs_core.toml), the copies of the locked limits, the configurations of the runs outside CI (crossings, sweep, review) and the list of open items |
| doc/ | datasheet, design note, design review, the crossings and frequency-load records, the block benches' figures, the plots and the scripts that draw them, the results of the sign-off run (doc/results/), and a note for each design failure met |
