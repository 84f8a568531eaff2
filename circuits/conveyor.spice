* ---------------------------------------------------------------------------
* conveyor.spice  pixel regulated-cascode current conveyor
* ---------------------------------------------------------------------------

.subckt spot_conveyor pd mean diff vbp vdd vss

* ---------------------------------------------------------------------------
* Regulation loop
* ---------------------------------------------------------------------------

* local sink bias, one unit from vbp
xref    nbias  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xnbias  nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsink   gate   nbias  vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58

* Loop-gain probe, zero volts in normal use.
vloop   sense  pd     dc 0 ac 0

* The amplifier is a long PMOS with its source on vdd, so pd sits one PMOS
* gate drive below vdd and tracks the top diode's own drop across supply
* and process. This keeps the cascode saturated at 10 uA on ss, 1.62 V.
xamp    gate   sense  vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas    top    gate   pd     vss  sky130_fd_pr__nfet_01v8      w=20   l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58

* loop compensation
* The amplifier has about 40 dB at DC. The series RC cuts it to a few
* V/V above 4 kHz, and cff adds a zero that tracks the photocurrent pole,
* so the margin holds where the two poles cross (10 nA to 100 nA).
xrz     gate   zc     vss         sky130_fd_pr__res_high_po    w=0.35 l=200
xcz     zc     vss                sky130_fd_pr__cap_mim_m3_1   w=15.8 l=15.8
xcff    pd     gate               sky130_fd_pr__cap_mim_m3_1   w=10   l=10

* ---------------------------------------------------------------------------
* Copy mirrors
* ---------------------------------------------------------------------------

* Every mirror device is a stack: the matched device at the rail and a
* low-threshold device above it on the same gate. The upper device holds
* the lower one's drain at the same voltage on the diode and output sides,
* which removes the drain-voltage error of about 5% at 50 nA.

* top diode, 4 units
xpd0a   pd0x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpd0b   top    top    pd0x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpd1a   pd1x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpd1b   top    top    pd1x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpd2a   pd2x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpd2b   top    top    pd2x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpd3a   pd3x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpd3b   top    top    pd3x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58

* copy at 1/4
xpoa    pox    top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpob    nd     top    pox    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58

* NMOS diode and its two unit outputs
xnda    ndx    nd     vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
xndb    nd     nd     ndx    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnma    nmx    nd     vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
xnmb    mean   nd     nmx    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnfa    nfx    nd     vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
xnfb    diff   nd     nfx    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58

* wire loads
cwtop   top    vss    4f
cwnd    nd     vss    3f
cwgate  gate   vss    3f

.ends spot_conveyor
