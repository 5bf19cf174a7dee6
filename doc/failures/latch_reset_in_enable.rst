Clock-gate latch reset folded into its enable
=============================================

Seen in the first pass of taibs_ctrl through the OpenROAD flow: the flow put
hold buffers on rst_n, and the synthesised latch had no reset pin.

Cause. The RTL cleared the clock gate's latch with rst_n inside the
always_latch block. Yosys maps that to a plain latch whose enable is a NAND
of rst_n and clk, so a release of rst_n races the latch closing at the rising
clock edge, and gclk can start with a short pulse.

Fix. Under SYNTHESIS the RTL instantiates the kit's reset latch
(sky130_fd_sc_hd__dlrtn_1) directly, with clk on its inverted gate and rst_n on
its reset pin. Simulation keeps the behavioural latch. The reset test in
Icarus and the logic bench cover both.
