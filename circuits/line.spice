* ---------------------------------------------------------------------------
* line.spice  res_high_po position line, 16 taps
* ---------------------------------------------------------------------------

.subckt spot_line end_a tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 end_b vss

* segments: half, fifteen full, half
* 133.3 kOhm end to end, so that R_line*I_line at k = 4/3 stays where it
* was at k = 2 with 200 kOhm. w = 1.73 um keeps the area of the 1.41 um
* segments of that line; l = 43.13 um gives 8.33 kOhm with the head and
* 20.94 um gives 4.17 kOhm.
xr0  end_a  tap0   vss sky130_fd_pr__res_high_po w=1.73 l=20.94
xr1  tap0   tap1   vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr2  tap1   tap2   vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr3  tap2   tap3   vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr4  tap3   tap4   vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr5  tap4   tap5   vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr6  tap5   tap6   vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr7  tap6   tap7   vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr8  tap7   tap8   vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr9  tap8   tap9   vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr10 tap9   tap10  vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr11 tap10  tap11  vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr12 tap11  tap12  vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr13 tap12  tap13  vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr14 tap13  tap14  vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr15 tap14  tap15  vss sky130_fd_pr__res_high_po w=1.73 l=43.13
xr16 tap15  end_b  vss sky130_fd_pr__res_high_po w=1.73 l=20.94

.ends spot_line
