* ---------------------------------------------------------------------------
* end.spice  regulated common-gate line-end conveyor
* ---------------------------------------------------------------------------

.subckt spot_end line out vend vbn d2 vdd vss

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
* tail at 1.62 V. Each pair device is 96 um^2 (0.34 mV sigma). The sense
* gate loads the line end, which only the tap currents charge at power-up,
* so a larger pair delays start-up on slow_cold: 19.0 us at 96 um^2 and
* 19.6 us at 128 um^2 in the whole front end, against 20 us.
xtail   st     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=2   l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58
xin1    d1     sense  st     vss  sky130_fd_pr__nfet_01v8      w=24  l=4   ad=6.96   as=6.96   pd=48.58  ps=48.58
xin2    d2     vend   st     vss  sky130_fd_pr__nfet_01v8      w=24  l=4   ad=6.96   as=6.96   pd=48.58  ps=48.58

* Low-threshold loads in weak inversion, each over 150 kohm: a pfet_01v8
* diode needs 1.2 V on slow_cold at -40 C, which starved the pair. The
* resistor cuts the loads' transconductance to about a seventh of the
* pair's, so their 0.54 mV threshold sigma adds about 0.12 mV at the input.
xld1    d1     d1     s1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=40  l=10  ad=11.6   as=11.6   pd=80.58  ps=80.58
xld2    d2     d1     s2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=40  l=10  ad=11.6   as=11.6   pd=80.58  ps=80.58
xrs1    vdd    s1     vss         sky130_fd_pr__res_high_po    w=1   l=460
xrs2    vdd    s2     vss         sky130_fd_pr__res_high_po    w=1   l=460

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

* 4 uA. The driver has no source resistor, so it is sized to sit within
* 0.15 V of the diode node at every corner instead of copying the load;
* both ends carry the same small systematic offset, which cancels.
xdrv    gate   d2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=10  ad=4.64   as=4.64   pd=32.58  ps=32.58
xsink   gate   vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=4   l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58

* Miller capacitor, 2 pF for a unity-gain frequency near 2 MHz
* The nulling resistor is about 100 kohm, which puts a zero near 1 MHz
* over the line-end pole. That pole falls with the sense gate's area, and
* at 50 kohm the margin was 34 deg on fast_hot. At 150 kohm the loop
* crossed again near 9 MHz at 2 to 7 uA on slow_cold and rang.
xcc     cz     gate               sky130_fd_pr__cap_mim_m3_1   w=31  l=31
xrz     d2     cz     vss         sky130_fd_pr__res_high_po    w=1   l=300

* Loop-gain probe, zero volts in normal use
vloop   line   sense  dc 0 ac 0

* wire loads
cwgate  gate   vss    3f
cwd2    d2     vss    2f

.ends spot_end
