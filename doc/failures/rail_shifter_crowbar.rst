So's well shifter drawing on the rail
=====================================

Seen in the CI runs of commits 7580568 and d28b561: the stretch row for a
1.5 V supply gave 3.771 V at tt on the extracted core, against 3.8 V. It had
given 3.842 V in the CI run of 54eadc2.

Cause. So's well shifter had moved onto the rail (failure note So's junctions
early in start-up). A full-size CVSL shifter draws its crowbar charge, each
load fighting its cascode while the input side pulls down, and its switching
charge from its rail on every cycle. From a 1.5 V supply the pump cannot
reach the skip threshold and runs on every cycle, so each microampere taken
from the rail lowers the output by the pump's output resistance times that
current. With the rail's two shifters measured apart (regulation bench at tt,
1.5 V, with a zero-volt source in each shifter's rail), So's gate shifter
drew 4.34 uA and its well shifter 4.14 uA from the rail, though the well
shifter drives only one 2 um selector gate.

Attempts. Each is one regulation run at tt with a 1.5 V supply, on the
extraction of commit 8ac7165 with the device sizes edited in the extracted
netlist (not redrawn), and where a junction figure is given, one stress run
at tt on the same edit. The output is the row's figure; before any change it
was 3.771 V and the junction figure 0.590 V.

.. list-table::
   :header-rows: 1

   * - Change
     - Output at 1.5 V
     - Junction, tt
   * - both rail shifters, loads 2 um long
     - 3.825 V
     - not run
   * - both rail shifters, cascodes 16 um and inputs 8 um
     - 3.796 V
     - not run
   * - well shifter, loads 1 um wide and 1 um long
     - 3.830 V
     - not run
   * - well shifter, loads 1 um wide
     - 3.828 V
     - 0.615 V, drawn and extracted: missed
   * - well shifter, loads 1 um long
     - 3.795 V
     - 0.581 V
   * - well shifter, loads 1.5 um long
     - 3.789 V
     - 0.571 V
   * - well shifter, loads 2 um long
     - 3.779 V
     - 0.553 V
   * - well shifter, cascodes 4 um and inputs 2 um, loads as before
     - 3.227 V: the loads win and the shifter does not switch
     - 0.514 V
   * - well shifter at half size: loads 1 um, cascodes 4 um, inputs 2 um
     - 3.820 V
     - 0.538 V

The gate shifter was left at full size: its cell comment records that with
narrower loads So does not turn off while the rail is low in start-up. The
junction figure at tt comes from the well shifter's output at power-up: with
the rail still at zero, VDD's ramp lifts the floating output through the
cascode's gate until the load's drain junction into the rail's well holds
it, at 0.595 V in the stress run of 8ac7165. Narrower loads alone made that
junction smaller and the figure larger; smaller cascodes couple less.

Fix. So's well shifter is taibs_cvsl_half, every device of taibs_cvsl at half
width, drawn in the well slot of So's group with the inputs and cascodes on
the full-size bottom edges. On the drawn and extracted core of commit
d508223 (signoff sim, one bench at a time, no mismatch): 3.827 V at tt with a
1.5 V supply; junction row 0.545 V at tt, 0.570 V at ss_cold and 0.547 V at
ff_hot; start-up 10.49 us at ss_cold; So's margin 0.350 V at ss_cold and
0.677 V at ff_hot. taibs_core signs off with DRC, LVS and the core bench at
the three corners.
