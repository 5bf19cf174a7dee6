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

@@RESULTS@@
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
| benches/ | ngspice decks, one for each row and one for each block; the stress bench is Tcl |
| layout/ | taibs_core.tcl, the Magic script that draws the pump core from the kit's device generators |
| scripts/ | Tcl: the stress bench's netlist reading and measurements, the divider's generator |
| tests/ | tcltest suites (`tclsh tests/all.tcl`), their cases, and the planted faults (tests/faults/) |
| signoff/ | the sign-off configurations (taibs.toml, taibs_core.toml), the copies of the locked limits, the crossings configuration and the list of open items |
| doc/ | design note, design review, the crossings record, the block benches' figures, the layout picture and its script, and a note for each design failure met |
