# TAIBS

TAIBS is a regulated 4.0 V gate-boost supply for the ADC input multiplexer of
a microcontroller, on SKY130. It makes the boosted rail (vboost) from the 1.62
to 1.98 V core supply with a two-stage Fibonacci charge pump on 5 pF MIM
capacitors, clocked at 10 MHz. The pump's transfer switches are modified
charge-transfer switches: thick-oxide PMOS devices whose wells follow their
higher terminal, each driven by its own cascode CVSL level shifter powered from
that well, so every switch has full gate drive from the first clock edge. A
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

Every figure below is from transistor-level schematics (the pump core is not
drawn yet, so nothing is extracted), and from the run named beside it:
`signoff run signoff/taibs.toml` of 2026-12-24, which is what CI runs
(SIGNOFF OPEN, 12 minutes of wall time on 8 cores). Rows with mismatch took five
fixed-seed samples at each corner. The worst corner is given.

| Row | Limit | Worst | At | View |
|---|---|---|---|---|
| Output low, ripple included, 0 to 3 uA, with mismatch | at least 3.84 V | 3.947 V | ss_cold, sample 5 | schematic |
| Output high, ripple included, 0 to 3 uA, with mismatch | at most 4.16 V | 4.021 V | ff_hot, sample 1 | schematic |
| Mean output, typical corner | 3.84 to 4.16 V | 3.972 V | tt | schematic |
| Mean output, every corner | 3.84 to 4.16 V | 3.961 V | ss_cold | schematic |
| Start-up from zero to 3.6 V, 100 pF and 3 uA | at most 25 us | 12.29 us | ss_cold | schematic |
| Ripple in regulation, peak to peak | at most 100 mV | 46.0 mV | ff_hot | schematic |
| Largest device voltage, start-up included | at most 5.5 V | 4.18 V | ff_hot | schematic |
| Mux switch on-resistance, gate rail at 3.84 V | at most 500 ohm | 305 ohm | ff_hot | schematic |
| Mux switch on-resistance spread | at most 50 % | 15.9 % | ss_cold | schematic |
| Supply current in regulation at 3 uA | at most 160 uA | 28.2 uA | tt | schematic |
| Model start-up against transistors | at most 15 % | not built | | model |
| THD at 1 MS/s (stretch) | below -70 dB | not built | | model |
| Output from a 1.5 V supply (stretch) | at least 3.8 V | 3.845 V | tt | schematic |

The specification states the output, start-up, ripple and stress rows on the
extracted core. Until the core is drawn they are met on the schematic only, and
signoff/pending keeps the layout open. The logic and flow rows wait for the RTL
of taibs_ctrl and its flow script.

## Running it

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. Besides it, the project uses ngspice 45, tclsh 8.6
with tcllib, and the sky130A kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make typical` | the whole circuit at tt: regulation, start-up and stress, with their figures |
| `make test` | the Tcl tests, then `signoff run` on every configuration in signoff/ (the CI test command) |
| `make bench BENCH=ron CORNER=ss_cold` | one bench at one corner |
| `make review-runs` | the runs that the design review asks for outside CI |
| `make divider` | types out the divider netlist from its script |

CI runs `bash .ci/run`, which installs what is missing and runs `make test`.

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
| benches/ | ngspice decks, one for each row and one for each block; the stress bench is Tcl |
| scripts/ | Tcl: the stress bench's netlist reading and measurement, the divider's generator |
| tests/ | tcltest suites (`tclsh tests/all.tcl`) and their cases |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the list of open items |
| doc/ | design note, design review, the block benches' figures, and a note for each design failure met |
