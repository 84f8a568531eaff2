* ---------------------------------------------------------------------------
* conveyor.spice  pixel regulated-cascode current conveyor
* ---------------------------------------------------------------------------

.subckt spot_conveyor pd mean diff vbp vdd vss

* ---------------------------------------------------------------------------
* Regulation loop
* ---------------------------------------------------------------------------

* local sink bias
* One 2/4 unit on vbp gives 1 uA. The 1/4 NMOS pair copies it 1:1 as the
* amplifier's load, long so that its output resistance gives 40 dB.
xref    nbias  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xnbias  nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsink   gate   nbias  vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58

* loop-gain probe, zero volts in normal use
vloop   sense  pd     dc 0 ac 0

* The amplifier is a PMOS with its source on vdd, so pd sits one Vsg below
* vdd and follows the top diode across supply and process. W/L = 1/4 at
* 1 uA gives a Vsg above the top diode's at 10 uA by more than the
* cascode needs, which keeps the cascode saturated on ss at 1.62 V.
xamp    gate   sense  vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58

* cascode, W/L = 40 for a saturation voltage near 50 mV at 10 uA
xcas    top    gate   pd     vss  sky130_fd_pr__nfet_01v8      w=20   l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58

* compensation
* The amplifier has about 40 dB at DC. The 190 kohm and 0.5 pF lag cut it
* to a few V/V above 2 MHz, and the 0.2 pF from pd to gate adds a zero
* that tracks the pd pole, so the margin holds where the amplifier and pd
* poles cross (10 nA to 100 nA). Without the lag the margin near 1 uA is
* about 35 deg.
xrz     gate   zc     vss         sky130_fd_pr__res_high_po    w=0.35 l=200
xcz     zc     vss                sky130_fd_pr__cap_mim_m3_1   w=15.8 l=15.8
xcff    pd     gate               sky130_fd_pr__cap_mim_m3_1   w=10   l=10

* ---------------------------------------------------------------------------
* Copy mirrors
* ---------------------------------------------------------------------------

* Every mirror unit is a stack of the matched device at the rail and a
* low-threshold device above it on the same gate. The upper device holds
* the lower one's drain nearly fixed, so the copies keep their gain while
* their drains swing from 0.25 V to 1.6 V.

* top diode, 4 units
* 12/3 lower device for matching, 4/0.5 lvt upper device
xpd0a   pd0x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpd0b   top    top    pd0x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpd1a   pd1x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpd1b   top    top    pd1x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpd2a   pd2x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpd2b   top    top    pd2x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpd3a   pd3x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpd3b   top    top    pd3x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58

* copy at 3/4, three units
* k = 4/3 raises the current of the divider's input nodes by 1.5 against
* k = 2, in step with the divider's 1.5 times larger loop devices, so the
* input node's time constant and inversion level stay where they were.
xpoa    pox    top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpob    nd     top    pox    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpo2a   po2x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpo2b   nd     top    po2x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpo3a   po3x   top    vdd    vdd  sky130_fd_pr__pfet_01v8      w=12   l=3    ad=3.48   as=3.48   pd=24.58  ps=24.58
xpo3b   nd     top    po3x   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58

* NMOS diode and its two outputs, three units each
* The rectifier's diode takes 1.5 times the current of k = 2, so the diff
* node falls to 0.13 V at 10 uA on ss at 1.62 V, against 0.19 V before.
* The 32/1 lower device keeps the 8/4's area but sits 50 mV lower, which
* leaves the 16/1 lvt upper device 65 mV of V_DS there, as at k = 2. With
* 8/4 lower devices it kept 20 mV and left saturation. A third unit in
* each, rather than wider units, keeps 2.5 uA a unit at 7.5 uA and so the
* nd node's time constant.
xnda    ndx    nd     vss    vss  sky130_fd_pr__nfet_01v8      w=32   l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xndb    nd     nd     ndx    vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xnd2a   nd2x   nd     vss    vss  sky130_fd_pr__nfet_01v8      w=32   l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xnd2b   nd     nd     nd2x   vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xnd3a   nd3x   nd     vss    vss  sky130_fd_pr__nfet_01v8      w=32   l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xnd3b   nd     nd     nd3x   vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xnma    nmx    nd     vss    vss  sky130_fd_pr__nfet_01v8      w=32   l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xnmb    mean   nd     nmx    vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xnm2a   nm2x   nd     vss    vss  sky130_fd_pr__nfet_01v8      w=32   l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xnm2b   mean   nd     nm2x   vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xnm3a   nm3x   nd     vss    vss  sky130_fd_pr__nfet_01v8      w=32   l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xnm3b   mean   nd     nm3x   vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xnfa    nfx    nd     vss    vss  sky130_fd_pr__nfet_01v8      w=32   l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xnfb    diff   nd     nfx    vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xnf2a   nf2x   nd     vss    vss  sky130_fd_pr__nfet_01v8      w=32   l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xnf2b   diff   nd     nf2x   vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
xnf3a   nf3x   nd     vss    vss  sky130_fd_pr__nfet_01v8      w=32   l=1    ad=9.28   as=9.28   pd=64.58  ps=64.58
xnf3b   diff   nd     nf3x   vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58

* ---------------------------------------------------------------------------
* Keep-alive and difference-node clamp
* ---------------------------------------------------------------------------

* keep-alive, about 50 nA from nbias through two 0.42/16.8 units
* A dark pixel otherwise carries only its dark current, a few fA at -40 C,
* and its top diode took about 5 us to turn on. Every pixel gets the same
* current, so the mean subtraction removes it. More of it turns the dark
* pixels' chains on and off faster (settling on slow_cold 4.81 us at
* 100 nA, 4.67 us at 200 nA, 4.49 us at 400 nA), but from 100 nA on the
* model bench no longer holds typical and slow_cold, and at 400 nA the
* shift and the width-0.30 error on fast_hot are missed.
xkeep1  pd      nbias  keepmid vss sky130_fd_pr__nfet_01v8      w=0.42 l=16.8 ad=0.12   as=0.12   pd=1.42   ps=1.42
xkeep2  keepmid nbias  vss     vss sky130_fd_pr__nfet_01v8      w=0.42 l=16.8 ad=0.12   as=0.12   pd=1.42   ps=1.42

* clamp rail, one lvt follower below mean with about 45 nA
xrail1  rail    nbias  railmid vss sky130_fd_pr__nfet_01v8      w=0.63 l=16.8 ad=0.18   as=0.18   pd=1.84   ps=1.84
xrail2  railmid nbias  vss     vss sky130_fd_pr__nfet_01v8      w=0.63 l=16.8 ad=0.18   as=0.18   pd=1.84   ps=1.84
xfollow vdd     mean   rail    vss sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58

* The clamp diode takes the surplus mean current of a pixel below the mean,
* so its difference node stops about 0.28 V above mean on slow_cold instead
* of at vdd, and a rectifier turning on at 24 nA needs 2 us there, not 5 us.
* The clamp runs about 500 times denser than the lvt follower, which keeps
* the rectifier of a dark pixel below 0.1 nA. A surplus above the rail
* current still lifts the node to vdd, as before.
xclamp  diff    diff   rail    vss sky130_fd_pr__nfet_01v8      w=0.42 l=16   ad=0.12   as=0.12   pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

cwpd    pd     vss    2f
cwtop   top    vss    4f
cwgate  gate   vss    3f
cwnd    nd     vss    4f

.ends spot_conveyor
