* ---------------------------------------------------------------------------
* end.spice  regulated common-gate line-end conveyor
* ---------------------------------------------------------------------------

.subckt spot_end line out vend vbn vdd vss

* ---------------------------------------------------------------------------
* Common-gate device
* ---------------------------------------------------------------------------

* Low threshold and W/L = 160, so it stays near weak inversion up to 7 uA
* and its gate stays above 0.4 V there on ff at 105 C. At W/L = 40 the gate
* fell to 0.23 V, the sink left saturation and the amplifier had 59 dB.
* L = 0.5 keeps the gate area, and so the line-end capacitance, of 40/1.
xcg     out    gate   line   vdd  sky130_fd_pr__pfet_01v8_lvt  w=80  l=0.5 ad=23.2  as=23.2  pd=160.58 ps=160.58

* ---------------------------------------------------------------------------
* Regulation amplifier, input stage
* ---------------------------------------------------------------------------

* NMOS pair, because the inputs sit near 1 V and a PMOS pair would lose its
* tail at 1.62 V. The PMOS loads and driver are low-threshold: a pfet_01v8
* diode needs 1.2 V at -40 C on ss, which starved the pair at V_END.
xtail   st     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=2   l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58
xin1    d1     sense  st     vss  sky130_fd_pr__nfet_01v8      w=8   l=2   ad=2.32   as=2.32   pd=16.58  ps=16.58
xin2    d2     vend   st     vss  sky130_fd_pr__nfet_01v8      w=8   l=2   ad=2.32   as=2.32   pd=16.58  ps=16.58
xld1    d1     d1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2   l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58
xld2    d2     d1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2   l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

* 4 uA; W/L four times the load's. Long devices for the gain of 66 dB at
* 20 nA on the fast corner at 105 C.
xdrv    gate   d2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
xsink   gate   vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=4   l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58

* Miller capacitor, 2 pF for a unity-gain frequency near 2 MHz
* The nulling resistor is about 50 kohm, well above 1/gm of the driver, so
* its zero sits near 2 MHz and offsets the line-end pole. That pole is
* lowest against the crossover near 0.5 uA, where 10 kohm left 42 deg on
* fast_hot.
xcc     cz     gate               sky130_fd_pr__cap_mim_m3_1   w=31  l=31
xrz     d2     cz     vss         sky130_fd_pr__res_high_po    w=1   l=150

* Loop-gain probe, zero volts in normal use
vloop   line   sense  dc 0 ac 0

* wire loads
cwgate  gate   vss    3f
cwd2    d2     vss    2f

.ends spot_end
