* ---------------------------------------------------------------------------
* divider.spice  subthreshold translinear divider, level-compensated
* ---------------------------------------------------------------------------

.subckt spot_divider in_a in_b out_p out_n tail vbp vdd vss

* ---------------------------------------------------------------------------
* Input diodes
* ---------------------------------------------------------------------------

* Two 600/0.25 units per input, 300 um^2 in all, 0.25 mV sigma. Each unit
* is a diode through a low-threshold cascode on the same gate, which holds
* its drain 0.05 to 0.1 V above the floor, nearly equal for A and B. At
* 555/0.18 the gate sat so close to the floor on ff at 105 C that the B
* drain fell to 1.8 U_T at 0.3 uA of sum, and the log-ratio gain there was
* 0.97 (0.99 at 0.25 um). The inputs carry 1.5 times the current of the
* 200 um^2 units at k = 2, so their inversion level and the input node's
* time constant are unchanged.
* The cascodes are kept at 111/0.15 because their gates load the input
* node. At the input width settling on slow_cold took 0.2 us longer.
xma1    drain_a gate_a  floor   well    sky130_fd_pr__nfet_01v8      w=600 l=0.25 ad=174    as=174    pd=1200.58 ps=1200.58
xma2    drain_a gate_a  floor   well    sky130_fd_pr__nfet_01v8      w=600 l=0.25 ad=174    as=174    pd=1200.58 ps=1200.58
xmb1    drain_b in_b    floor   well    sky130_fd_pr__nfet_01v8      w=600 l=0.25 ad=174    as=174    pd=1200.58 ps=1200.58
xmb2    drain_b in_b    floor   well    sky130_fd_pr__nfet_01v8      w=600 l=0.25 ad=174    as=174    pd=1200.58 ps=1200.58
xca1    in_a    gate_a  drain_a well    sky130_fd_pr__nfet_01v8_lvt  w=111 l=0.15 ad=32.19  as=32.19  pd=222.58  ps=222.58
xca2    in_a    gate_a  drain_a well    sky130_fd_pr__nfet_01v8_lvt  w=111 l=0.15 ad=32.19  as=32.19  pd=222.58  ps=222.58
xcb1    in_b    in_b    drain_b well    sky130_fd_pr__nfet_01v8_lvt  w=111 l=0.15 ad=32.19  as=32.19  pd=222.58  ps=222.58
xcb2    in_b    in_b    drain_b well    sky130_fd_pr__nfet_01v8_lvt  w=111 l=0.15 ad=32.19  as=32.19  pd=222.58  ps=222.58

* loop-gain probe of the A input, zero volts in normal use
vloopa  in_a    gate_a  dc 0 ac 0

* ---------------------------------------------------------------------------
* Output pair
* ---------------------------------------------------------------------------

* Same 600/0.25 units as the inputs, two per output, in a p-well tied to
* the common source. A low-threshold cascode on each output, like the inputs', cut the
* ratio drift over the input sum from 1.7% to 0.7% at typical, but its
* gate load on the input nodes cost 0.9 us of settling on slow_cold.
xmn1    out_n    gate_a  common  common  sky130_fd_pr__nfet_01v8      w=600 l=0.25 ad=174    as=174    pd=1200.58 ps=1200.58
xmn2    out_n    gate_a  common  common  sky130_fd_pr__nfet_01v8      w=600 l=0.25 ad=174    as=174    pd=1200.58 ps=1200.58
xmp1    out_p    in_b    common  common  sky130_fd_pr__nfet_01v8      w=600 l=0.25 ad=174    as=174    pd=1200.58 ps=1200.58
xmp2    out_p    in_b    common  common  sky130_fd_pr__nfet_01v8      w=600 l=0.25 ad=174    as=174    pd=1200.58 ps=1200.58

* tail, 2.5 uA near weak inversion so it holds saturation with 0.1 V
xtail   common  tail    vss     vss     sky130_fd_pr__nfet_01v8      w=40  l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58

* ---------------------------------------------------------------------------
* Floor
* ---------------------------------------------------------------------------

* The floor rises with the input sum, 10 kohm times (18 uA + sum), from
* 0.18 to 0.39 V over the k = 4/3 range. The growing reverse bias against
* the well lowers the inputs' slope factor and so offsets their loss of
* log-ratio gain toward moderate inversion. The output pair runs at 2/3 of
* its density at k = 2, so the floor needs more slope than 12 kohm times
* (15 uA + sum) scaled by 1.5: 8 kohm read a shift of 0.051 pitch, 9 kohm
* 0.044 and 10 kohm 0.038. At 10 uA, width 2.00 on slow_cold the line
* ends still regulate within 0.1 mV with the inputs at up to 1.01 V.
xfp0    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp1    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp2    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp3    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp4    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp5    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp6    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp7    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp8    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp9    floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp10   floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp11   floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp12   floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp13   floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp14   floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp15   floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp16   floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfp17   floor   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xfr     floor   vss     vss             sky130_fd_pr__res_high_po    w=2   l=60.3

* ---------------------------------------------------------------------------
* Input well
* ---------------------------------------------------------------------------

* One vbp unit into 280 kohm sets the well near 0.28 V, bypassed against
* gate-to-well coupling. The low-threshold diode across the resistor pulls
* the well down to about 0.16 V at 105 C. A well held at 0.25 V there sat
* 0.06 V forward of the floor at small sums, and the ratio lost up to 25%
* of its log gain below 0.2 uA of input sum on ff.
xwp     well    vbp     vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58   as=0.58   pd=4.58    ps=4.58
xwr     well    vss     vss             sky130_fd_pr__res_high_po    w=1   l=870
xwd     well    well    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=200 l=0.5  ad=58     as=58     pd=400.58  ps=400.58
xwc     well    vss                     sky130_fd_pr__cap_mim_m3_1   w=20  l=20

* wire loads
cwfloor floor   vss     10f
cwcom   common  vss     10f
cwwell  well    vss     10f

.ends spot_divider
