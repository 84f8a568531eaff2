* ---------------------------------------------------------------------------
* rectifier.spice  one-pixel PMOS diode rectifier
* ---------------------------------------------------------------------------

.subckt spot_rectifier diff tap vdd vss

* diode and output, interdigitated pair
* W = L = 4: weak to moderate inversion up to 2.4 uA, so the tap keeps its
* saturation with the line at 1.35 V; small enough to turn on from vdd in 1 us
xmd diff diff vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo tap  diff vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends spot_rectifier
