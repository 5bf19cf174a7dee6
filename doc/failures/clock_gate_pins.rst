Clock-gate enable on the wrong pins
===================================

Seen in the first whole-circuit run at tt: 9.9 mA from VDD and no clock at the
core.

Cause. The instance of sky130_fd_sc_hd__and3_1 in taibs_ctrl listed its output
before the supply pins, so the gate's output X sat on VPWR and VGND on the
enable net.

Fix. Pins in the kit's order (A B C VGND VNB VPB VPWR X). The ctrl bench now
checks gating and the ready flag through a scripted sequence.
