* ---------------------------------------------------------------------------
* rectifier.spice  one-pixel PMOS diode rectifier
* ---------------------------------------------------------------------------

.subckt spot_rectifier diff tap vdd vss

* Diode and output are each a matched pfet_01v8 at vdd under an lvt device
* on the same gate. The upper device holds the lower one's drain near
* vdd - 0.15 V, so the output copies the diode while the tap swings with
* the line. A plain 4/4 output lost 0.6% against its diode on slow_cold,
* which the mean bench read as a mean gain of 1.036.

* Diode and output are each two 2/4 halves, drawn diode, output, output,
* diode in one column so that both share its centre. The cascodes stay
* whole, since they only hold the lower drains.

* diode, 4/4 in two halves for weak to moderate inversion up to 2.4 uA
xmda  dx   diff  vdd  vdd  sky130_fd_pr__pfet_01v8      w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmdb  dx   diff  vdd  vdd  sky130_fd_pr__pfet_01v8      w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmdc  diff diff  dx   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* output into the tap, in two halves
xmoa  ox   diff  vdd  vdd  sky130_fd_pr__pfet_01v8      w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmob  ox   diff  vdd  vdd  sky130_fd_pr__pfet_01v8      w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmoc  tap  diff  ox   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends spot_rectifier
