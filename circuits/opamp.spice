* ---------------------------------------------------------------------------
* opamp.spice  two-stage Miller amplifier
* ---------------------------------------------------------------------------

.subckt spot_opamp inp inn out vbn vdd vss

* ---------------------------------------------------------------------------
* Local PMOS bias
* ---------------------------------------------------------------------------

* one vbn unit, 1 uA, into one pfet unit
xbn     pb     vbn    vss    vss  sky130_fd_pr__nfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xbp     pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------

* tail, 8 units, 8 uA
* With 4 uA the output loops were slow enough that the unit-current loop
* through op amp 1 kept only 43 deg at ss with RC low.
xtail   st     pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=16  l=4   ad=4.64  as=4.64  pd=32.58  ps=32.58

* Low-threshold PMOS pair, so the tail keeps 0.3 V at 1.62 V with inputs at
* 0.5 V; a pfet_01v8 pair puts its source above vdd on slow_cold. The kit
* gives pfet_01v8_lvt 10.9 mV um of threshold sigma, so each device is
* 512 um^2 (0.48 mV). The input capacitance this adds at fb and fb2 is
* balanced by the lead capacitor below.
xin1    d1     inn    st     vdd  sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58
xin2    d2     inp    st     vdd  sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58

* mirror load, 64 um^2 each against offset from mismatch
xld1    d1     d1     vss    vss  sky130_fd_pr__nfet_01v8  w=16  l=4   ad=4.64  as=4.64  pd=32.58  ps=32.58
xld2    d2     d1     vss    vss  sky130_fd_pr__nfet_01v8  w=16  l=4   ad=4.64  as=4.64  pd=32.58  ps=32.58

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

* 16 uA; W/L four times the load's, so no systematic offset. The driver is
* wide so that it stays near weak inversion with the output 10 mV above vss,
* where a narrow one lost all loop gain at 25 nA of I_p.
xdrv    out    d2     vss    vss  sky130_fd_pr__nfet_01v8  w=64  l=4   ad=18.56 as=18.56 pd=128.58  ps=128.58
xsrc    out    pb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=32  l=4   ad=9.28  as=9.28  pd=64.58  ps=64.58

* Miller capacitor with nulling resistor near 1/gm of the driver
xcc     cz     out                sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xrz     d2     cz     vss         sky130_fd_pr__res_high_po   w=1   l=20

* Lead capacitor from the output to the inverting input, about 0.25 pF.
* It offsets the pair's larger gate capacitance on fb and fb2, which took
* the output loops to 47 deg on fast_hot without it.
xcf     out    inn                sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* wire loads
cwd2    d2     vss    2f
cwout   out    vss    3f

.ends spot_opamp
