* ---------------------------------------------------------------------------
* line.spice  res_high_po position line, 16 taps
* ---------------------------------------------------------------------------

.subckt spot_line end_a tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 end_b vss

* segments: half, fifteen full, half
* w = 1.41 um for matching; l = 53.02 um gives 12.5 kOhm with the head,
* 25.91 um gives 6.25 kOhm, so the line is 200 kOhm end to end
xr0  end_a  tap0   vss sky130_fd_pr__res_high_po w=1.41 l=25.91
xr1  tap0   tap1   vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr2  tap1   tap2   vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr3  tap2   tap3   vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr4  tap3   tap4   vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr5  tap4   tap5   vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr6  tap5   tap6   vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr7  tap6   tap7   vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr8  tap7   tap8   vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr9  tap8   tap9   vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr10 tap9   tap10  vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr11 tap10  tap11  vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr12 tap11  tap12  vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr13 tap12  tap13  vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr14 tap13  tap14  vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr15 tap14  tap15  vss sky130_fd_pr__res_high_po w=1.41 l=53.02
xr16 tap15  end_b  vss sky130_fd_pr__res_high_po w=1.41 l=25.91

.ends spot_line
