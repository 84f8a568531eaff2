* ---------------------------------------------------------------------------
* opamp.spice  two-stage Miller amplifier
* ---------------------------------------------------------------------------
.subckt spot_opamp inp inn out vbn vdd vss
* input pair, PMOS for an input range down to vss
m1  d1   inn  tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
m2  d2   inp  tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
m3  d1   d1   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
m4  d2   d1   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
