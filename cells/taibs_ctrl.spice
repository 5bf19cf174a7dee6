* taibs_ctrl: clock gate and ready flag, from the kit's standard cells
.subckt taibs_ctrl clk rst_n en below gclk ready vdd vss

* clock gate
* The cell's latch is open while clk is low, so the comparator's decision at
* the falling edge passes to the next high phase whole or not at all.
xgate en rst_n below vss vss vdd vdd pump sky130_fd_sc_hd__and3_1
xclockgate clk pump vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1

* ready flag
* Set at the first rising edge after the comparator finds the rail above its
* threshold, and held until en or rst_n falls.
xrun en rst_n vss vss vdd vdd run sky130_fd_sc_hd__and2_1
xnext ready below vss vss vdd vdd next sky130_fd_sc_hd__nand2b_1
xflag clk next run vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1

* estimated wiring
cw_gclk gclk vss 15f
.ends taibs_ctrl
