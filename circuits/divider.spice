* ---------------------------------------------------------------------------
* divider.spice  bulk-referenced subthreshold translinear divider
* ---------------------------------------------------------------------------

.subckt spot_divider in_a in_b out_p out_n tail vbp vdd vss

* ---------------------------------------------------------------------------
* Translinear loop
* ---------------------------------------------------------------------------

* All four bulks on vss, so I_p/I_n = I_B/I_A in weak inversion. The slope
* factor of nfet_01v8 still moves with the source voltage, by about 0.1% of
* the log ratio per mV between common source and floor, so the outputs are
* five times wider than the inputs. That puts the common source on the floor
* at an input sum near 0.5 uA, the middle of the 1 uA rows. The outputs hold
* 200 um^2 each for matching, and the small inputs keep each gate node near
* 2 pF for settling.
xma     in_a   gate_a floor  vss  sky130_fd_pr__nfet_01v8  w=40  l=1   ad=11.6 as=11.6 pd=80.6  ps=80.6
xmb     in_b   in_b   floor  vss  sky130_fd_pr__nfet_01v8  w=40  l=1   ad=11.6 as=11.6 pd=80.6  ps=80.6
xmn     out_n  gate_a common vss  sky130_fd_pr__nfet_01v8  w=200 l=1   ad=58   as=58   pd=400.6 ps=400.6
xmp     out_p  in_b   common vss  sky130_fd_pr__nfet_01v8  w=200 l=1   ad=58   as=58   pd=400.6 ps=400.6

* loop-gain probe of the A input diode, zero volts in normal use
vloopa  in_a   gate_a dc 0 ac 0

* tail, 2.5 uA near weak inversion so it holds saturation with 0.1 V
xtail   common tail   vss    vss  sky130_fd_pr__nfet_01v8  w=40  l=1   ad=11.6 as=11.6 pd=80.6  ps=80.6

* ---------------------------------------------------------------------------
* Floor
* ---------------------------------------------------------------------------

* The floor carries 6 uA of its own through 25 kohm, so it rests near 0.15 V
* and rises to 0.32 V with the whole input sum of 6.8 uA. The common source
* then stays between 0.09 and 0.35 V.
xfp     floor  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=12  l=4   ad=3.48 as=3.48 pd=24.6  ps=24.6
xfr     floor  vss    vss         sky130_fd_pr__res_high_po  w=2   l=150

* wire loads
cwfloor floor  vss    10f
cwcom   common vss    10f

.ends spot_divider
