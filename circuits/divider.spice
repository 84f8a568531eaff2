* ---------------------------------------------------------------------------
* divider.spice  subthreshold translinear divider, level-compensated
* ---------------------------------------------------------------------------

.subckt spot_divider in_a in_b out_p out_n tail vbp vdd vss

* ---------------------------------------------------------------------------
* Input diodes
* ---------------------------------------------------------------------------

* Log-ratio gain follows the inversion level of the inputs against that of
* the outputs, so the inputs are short and wide to stay near weak inversion
* up to 6 uA. Each input is a diode through a low-threshold cascode whose
* gate it shares, which holds its drain about 0.07 V above the floor at
* every current, equal for A and B. A plain diode lets the drain follow the
* gate, and DIBL at this length then costs about 4% of log ratio.
xma     drain_a gate_a floor   well    sky130_fd_pr__nfet_01v8      w=500 l=0.18 ad=145   as=145   pd=1000.58 ps=1000.58
xmb     drain_b in_b   floor   well    sky130_fd_pr__nfet_01v8      w=500 l=0.18 ad=145   as=145   pd=1000.58 ps=1000.58
xca     in_a    gate_a drain_a well    sky130_fd_pr__nfet_01v8_lvt  w=200 l=0.15 ad=58    as=58    pd=400.58  ps=400.58
xcb     in_b    in_b   drain_b well    sky130_fd_pr__nfet_01v8_lvt  w=200 l=0.15 ad=58    as=58    pd=400.58  ps=400.58

* loop-gain probe of the A input, zero volts in normal use
vloopa  in_a    gate_a dc 0 ac 0

* ---------------------------------------------------------------------------
* Output pair
* ---------------------------------------------------------------------------

* Twice the input width, two units each, in a p-well tied to the common
* source so that their slope factor does not move with the light level
xmn1    out_n   gate_a common  common  sky130_fd_pr__nfet_01v8      w=500 l=0.18 ad=145   as=145   pd=1000.58 ps=1000.58
xmn2    out_n   gate_a common  common  sky130_fd_pr__nfet_01v8      w=500 l=0.18 ad=145   as=145   pd=1000.58 ps=1000.58
xmp1    out_p   in_b   common  common  sky130_fd_pr__nfet_01v8      w=500 l=0.18 ad=145   as=145   pd=1000.58 ps=1000.58
xmp2    out_p   in_b   common  common  sky130_fd_pr__nfet_01v8      w=500 l=0.18 ad=145   as=145   pd=1000.58 ps=1000.58

* tail, 2.5 uA near weak inversion so it holds saturation with 0.1 V
xtail   common  tail   vss     vss     sky130_fd_pr__nfet_01v8      w=40  l=1    ad=11.6  as=11.6  pd=80.58   ps=80.58

* ---------------------------------------------------------------------------
* Floor and input well
* ---------------------------------------------------------------------------

* The inputs and their cascodes share a p-well held at 0.25 V, while the
* floor rises with the input sum, 18 kohm times (10 uA + sum), from 0.18 to
* 0.31 V. The growing reverse bias lowers the inputs' slope factor and so
* offsets their loss of log-ratio gain toward moderate inversion. At the
* smallest sums the well is 0.07 V forward of the floor, which passes a
* few nA at 105 C from the well bias into the floor and none into the loop.
xfp0    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfp1    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfp2    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfp3    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfp4    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfp5    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfp6    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfp7    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfp8    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfp9    floor   vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xfr     floor   vss    vss             sky130_fd_pr__res_high_po    w=2   l=110

* one vbp unit into 250 kohm, bypassed against gate-to-well coupling
xwp     well    vbp    vdd     vdd     sky130_fd_pr__pfet_01v8      w=2   l=4    ad=0.58  as=0.58  pd=4.58    ps=4.58
xwr     well    vss    vss             sky130_fd_pr__res_high_po    w=1   l=770
xwc     well    vss                    sky130_fd_pr__cap_mim_m3_1   w=20  l=20

* wire loads
cwfloor floor   vss    10f
cwcom   common  vss    10f
cwwell  well    vss    10f

.ends spot_divider
