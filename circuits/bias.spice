* ---------------------------------------------------------------------------
* bias.spice  gate biases and line-end voltage from I_BIAS
* ---------------------------------------------------------------------------

.subckt spot_bias ibias vbn vbp vend vdd vss

* ---------------------------------------------------------------------------
* NMOS reference
* ---------------------------------------------------------------------------

* five vbn units take the 5 uA pin current, so each copy unit sinks 1 uA
xdn0    ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xdn1    ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xdn2    ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xdn3    ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xdn4    ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58

* bias filter, 100 kohm into the gates of every vbn copy
xfr     ibias  vbn    vss         sky130_fd_pr__res_high_po  w=1   l=300

* ---------------------------------------------------------------------------
* PMOS reference
* ---------------------------------------------------------------------------

* two units through two pfet units, 1 uA each
xcn0    vbp    vbn    vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xcn1    vbp    vbn    vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xdp0    vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xdp1    vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58

* ---------------------------------------------------------------------------
* Line-end voltage
* ---------------------------------------------------------------------------

* Two pfet units source 2 uA into 225 kohm and an nfet diode, so V_END
* follows an NMOS gate voltage over process and temperature and leaves the
* end device its drain headroom above the divider inputs.
xep0    vend   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xep1    vend   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xer     vend   vex    vss         sky130_fd_pr__res_high_po  w=1   l=690
xed     vex    vex    vss    vss  sky130_fd_pr__nfet_01v8  w=40  l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58

* bypass, because V_END only drives the two end amplifiers' gates
xcv     vend   vss                sky130_fd_pr__cap_mim_m3_1  w=30  l=30

.ends spot_bias
