* Blocking-window observers of the four transfer switches, for the core bench
* A window node is 1 V while its switch must block. Set and reset sense the
* taps through ideal voltage-controlled switches, which draw no current.
* Each window opens at the edge that its switch must block against (b1 rising
* for S1, Sg on for Sf and So, b1 falling for S12) and closes when its own tap
* turns it on again. Reset wins where both conduct.
vwindow_one window_one 0 1
.model window_set sw vt={vdd/2} vh=0 ron=1 roff=1e12
.model window_reset sw vt={vdd/2} vh=0 ron=0.1 roff=1e12

cwindow_s1 window_s1 0 1p
swindow_s1_set window_s1 window_one xcore.b1 0 window_set
swindow_s1_reset window_s1 0 xcore.s1on 0 window_reset

cwindow_sf window_sf 0 1p
swindow_sf_set window_sf window_one xcore.sgon 0 window_set
swindow_sf_reset window_sf 0 xcore.sfon 0 window_reset

cwindow_so window_so 0 1p
swindow_so_set window_so window_one xcore.sgon 0 window_set
swindow_so_reset window_so 0 xcore.soon 0 window_reset

cwindow_s12 window_s12 0 1p
swindow_s12_set window_s12 window_one vdd xcore.b1 window_set
swindow_s12_reset window_s12 0 xcore.s12on 0 window_reset
