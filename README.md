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
are not needed. The rail's load is the mux's transmission gate, whose
thick-oxide NMOS gate is driven from vboost.

```
 clk --1k--> taibs_clkin --ck--+-------------------------------+
                               |                               |
 rst_n, en --> taibs_ctrl <----+                               v
                 |  ^ below     gclk       +------------ taibs_core ------------+
           ready v  |           +--------> | taibs_nonoverlap, b1 and Sg drivers |
                    |                      | S1, Sf, S12, So: taibs_switch       |   vboost
 vref --1k-> taibs_comparator <-- tap --+  |   each with its own taibs_cvsl      |--+--> 100 pF, load
                                        |  | C1 (t1, b1), C2 (t2, b2)            |  |
                                        |  +-------------------------------------+  |
                                        +------------ taibs_divider <---------------+
                                                                                    +--> taibs_muxsw -> 2 pF
```

## Results

The pump core is drawn (layout/taibs_core.tcl) and extracted in every run,
and every whole-circuit bench (regulation, startup, stress) simulates that
extraction with the other blocks on their schematics. signoff reports such a
mixed netlist as "schematic"; the View column below says which part is
extracted. Every figure is from one run of the CI command, `bash .ci/run` on
a clean clone of commit 7ee844d on 2026-12-24 (SIGNOFF OPEN on
signoff/taibs.toml in 919 s and SIGNOFF PASS on signoff/taibs_core.toml in
95 s, 1065 s in all on 8 cores). Rows with mismatch took five fixed-seed
samples at each corner. The worst corner is given.

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| Output low, ripple included, 0 to 3 uA, with mismatch | at least 3.84 V | 3.942 V | ss_cold, sample 4 | extracted core |
| Output high, ripple included, 0 to 3 uA, with mismatch | at most 4.16 V | 4.020 V | ff_hot, sample 2 | extracted core |
| Mean output, typical corner | 3.84 to 4.16 V | 3.978 V | tt | extracted core |
| Mean output, every corner | 3.84 to 4.16 V | 3.962 to 3.987 V | ss_cold, ff_hot | extracted core |
| Start-up from zero to 3.6 V, 100 pF and 3 uA | at most 25 us | 10.40 us | ss_cold | extracted core |
| Ripple in regulation, peak to peak | at most 100 mV | 49.3 mV | ff_hot | extracted core |
| Largest device voltage, start-up included | at most 5.5 V | 4.67 V | ff_hot | extracted core |
| Mux switch on-resistance, gate rail at 3.84 V | at most 500 ohm | 305 ohm | ff_hot | schematic |
| Mux switch on-resistance spread | at most 50 % | 15.9 % | ss_cold | schematic |
| Supply current in regulation at 3 uA | at most 160 uA | 28.5 uA | tt | extracted core |
| Core alone, start-up to 3.6 V (taibs_core.toml) | at most 25 us | 9.85 us | ss_cold | extracted |
| Model start-up against transistors | at most 15 % | not built | | model |
| THD at 1 MS/s (stretch) | below -70 dB | not built | | model |
| Output from a 1.5 V supply (stretch) | at least 3.8 V | 3.842 V | tt | extracted core |

Rows of the project's own, from the same run:

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| Junction forward bias lasting 5 ns or longer, VDD in range | at most 0.6 V | 1.038 V, unmet | ss_cold | extracted core |
| Switch source-gate voltage while it must block | at most 0.5 V | 0.430 V | tt | extracted core |
| t2 above the rail when So starts to conduct, regulation | at least 0 V | 0.259 V | ss_cold | extracted core |
| Rail's peak after start-up | at most 4.16 V | 4.077 V | ff_hot | extracted core |
| Smallest gap of the edge order, at the taps | at least 1 ns | 1.13 ns | ff_hot | schematic |
| Dead time, shortest and longest | 3 to 8 ns | 3.45 and 7.58 ns | ff_hot, ss_cold | schematic |
| Comparator kick at the divider tap | at most 2.5 mV | 2.19 mV | tt | schematic |

The junction row is missed early in start-up, on So's gate shifter, and
stays open in signoff/pending with the three attempts behind it. The logic
and flow rows wait for the RTL of taibs_ctrl and its flow script, and the
model rows for the model.

## Running it

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. Besides it, the project uses ngspice 45, tclsh 8.6
with tcllib, and the sky130A kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make typical` | the whole circuit at tt: regulation, start-up and stress, with their figures |
| `make test` | the Tcl tests, the core's layout, then `signoff run` on every configuration in signoff/ (the CI test command) |
| `make bench BENCH=ron CORNER=ss_cold` | one bench at one corner |
| `make review-runs` | the runs that the design review asks for outside CI |
| `make layout` | draws the pump core into build/layout with Magic (make test does this first) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `make divider` | types out the divider netlist from its script |

CI runs `bash .ci/run`, which installs what is missing and runs `make test`.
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
| ready | output | VDD logic | the rail has reached regulation since en rose |

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; taibs_divider.spice is typed out by scripts/divider_netlist.tcl |
| benches/ | the row benches: ngspice decks, and Tcl command benches (stress, model, thd, logic, flow) |
| benches/blocks/ | one small deck for each block, showing it working on its own |
| benches/fragments/ | circuit fragments that the row benches include (cells, fixture, blocking windows, stress circuit) |
| layout/ | taibs_core.tcl, the Magic script that draws the pump core from the kit's device generators |
| scripts/ | Tcl: the stress bench's netlist reading and measurements, the divider's generator |
| tests/ | tcltest suites (`tclsh tests/all.tcl`), their cases, and the planted faults (tests/faults/) |
| signoff/ | the sign-off configurations (taibs.toml, taibs_core.toml), the copies of the locked limits, the crossings configuration and the list of open items |
| doc/ | design note, design review, the crossings record, the block benches' figures, the layout picture and its script, and a note for each design failure met |
