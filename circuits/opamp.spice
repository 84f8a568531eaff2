* ---------------------------------------------------------------------------
* opamp.spice  two-stage Miller amplifier
* ---------------------------------------------------------------------------

.subckt spot_opamp inp inn out vbn vdd vss cc=28 rz=30 wd=128 ld=4

* Miller capacitor side, nulling resistor length and driver size; the
* defaults are those of op amps 2 and 3

* ---------------------------------------------------------------------------
* Local PMOS bias
* ---------------------------------------------------------------------------

* one vbn unit, 1 uA, into one pfet unit
xbn     pb     vbn    vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xbp     pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------

* tail bias, one vbn unit into its own wide diode
* The tail has 0.18 V across it on slow_cold, so it works near weak
* inversion from its own 32/1 diode rather than the 2/4 unit of pb. At
* L = 0.5 its current fell to 6.7 uA there, at L = 1 it holds 7.4 uA.
xbt     pt     vbn    vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xbd     pt     pt     vdd    vdd  sky130_fd_pr__pfet_01v8  w=32  l=1   ad=9.28  as=9.28  pd=64.58  ps=64.58

* tail, eight diode units, 8 uA
* With 4 uA the output loops were slow enough that the unit-current loop
* through op amp 1 kept only 43 deg at ss with RC low.
xtail   st     pt     vdd    vdd  sky130_fd_pr__pfet_01v8  w=256 l=1   ad=74.24 as=74.24 pd=512.58 ps=512.58

* Regular-threshold PMOS pair, each side four 512/0.5 units, 1024 um^2 and
* 0.29 mV sigma for the pair (pfet_01v8_lvt would need about 3500 um^2 for
* the same). The inputs sit at 0.5 V. The kit's pfet_01v8 threshold grows
* with L, and at L = 0.5 the source stays near 1.44 V on slow_cold at
* 1.62 V, which leaves the tail 0.18 V; 512/2 units put it at 1.58 V. With
* the wells tied to st the tail gained 45 mV, but the gate-to-well
* capacitance then coupled st into mid, which all three op amps share, and
* the output loops rang (two crossings, margins below 0 on fast_hot).
* Junction areas are those of eight 64 um fingers with shared drains.
xin1a   d1     inn    st     vdd  sky130_fd_pr__pfet_01v8  w=512 l=0.5 ad=74.24  as=92.8   pd=2.32    ps=130.9
xin1b   d1     inn    st     vdd  sky130_fd_pr__pfet_01v8  w=512 l=0.5 ad=74.24  as=92.8   pd=2.32    ps=130.9
xin1c   d1     inn    st     vdd  sky130_fd_pr__pfet_01v8  w=512 l=0.5 ad=74.24  as=92.8   pd=2.32    ps=130.9
xin1d   d1     inn    st     vdd  sky130_fd_pr__pfet_01v8  w=512 l=0.5 ad=74.24  as=92.8   pd=2.32    ps=130.9
xin2a   d2     inp    st     vdd  sky130_fd_pr__pfet_01v8  w=512 l=0.5 ad=74.24  as=92.8   pd=2.32    ps=130.9
xin2b   d2     inp    st     vdd  sky130_fd_pr__pfet_01v8  w=512 l=0.5 ad=74.24  as=92.8   pd=2.32    ps=130.9
xin2c   d2     inp    st     vdd  sky130_fd_pr__pfet_01v8  w=512 l=0.5 ad=74.24  as=92.8   pd=2.32    ps=130.9
xin2d   d2     inp    st     vdd  sky130_fd_pr__pfet_01v8  w=512 l=0.5 ad=74.24  as=92.8   pd=2.32    ps=130.9

* mirror load, 128 um^2 each against offset from mismatch
xld1    d1     d1     vss    vss  sky130_fd_pr__nfet_01v8  w=32  l=4   ad=9.28  as=9.28  pd=64.58  ps=64.58
xld2    d2     d1     vss    vss  sky130_fd_pr__nfet_01v8  w=32  l=4   ad=9.28  as=9.28  pd=64.58  ps=64.58

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

* 16 uA; W/L four times the load's, so no systematic offset. The driver is
* wide so that it stays near weak inversion with the output 10 mV above vss,
* where a narrow one lost all loop gain at 25 nA of I_p. Op amp 1's output
* sits near the divider's tail gate, so it can take a driver of 64/2.
xdrv    out    d2     vss    vss  sky130_fd_pr__nfet_01v8  w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*wd+0.58} ps={2*wd+0.58}
xsrc    out    pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=32  l=4   ad=9.28  as=9.28  pd=64.58  ps=64.58

* Miller capacitor with nulling resistor
* The weak-inversion pair has about 1.4 times the transconductance of the
* former low-threshold pair, and the larger load and driver gates lower the
* second poles. 0.97 pF and 20 um left 34 deg on fast_hot into 2 pF.
* Above 1 MHz op amp 1 follows its 20 pF integrator, with feedback near 0.8
* and its own 1024 um^2 input gate as load, and crosses over near 4.5 MHz.
* Its 64/2 driver puts a quarter of the gate on d2, which lifts the second
* pole clear of that, and it takes 36 x 36 um and 40 um here.
xcc     cz     out                sky130_fd_pr__cap_mim_m3_1  w={cc} l={cc}
xrz     d2     cz     vss         sky130_fd_pr__res_high_po   w=1   l={rz}

* Lead capacitor from the output to the inverting input, about 0.35 pF.
* It offsets the pair's gate capacitance on fb and fb2. At 0.25 pF the
* output loop kept 51 deg on fast_hot, at 0.35 pF 58 deg.
xcf     out    inn                sky130_fd_pr__cap_mim_m3_1  w=12  l=12

* wire loads
cwd2    d2     vss    2f
cwst    st     vss    4f
cwout   out    vss    3f

.ends spot_opamp
