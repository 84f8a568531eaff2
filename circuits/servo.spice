* ---------------------------------------------------------------------------
* servo.spice  slow line-end offset servo with power-up hold
* ---------------------------------------------------------------------------

.subckt spot_servo end_a end_b vend vend_a vbn vbp vdd vss

* ---------------------------------------------------------------------------
* Input filters
* ---------------------------------------------------------------------------

* 1 Mohm each, against about 4 pF of pair gate: the filter keeps the end
* amplifiers' fast error out of the integrator and stays a decade above
* the servo's crossover
xra     end_a  ga     vss         sky130_fd_pr__res_high_po    w=1    l=3150
xrb     end_b  gb     vss         sky130_fd_pr__res_high_po    w=1    l=3150

* ---------------------------------------------------------------------------
* Integrator, input stage
* ---------------------------------------------------------------------------

* 100 nA tail, one tenth of a vbn unit, as two 1/20 devices in series
* because the kit's models end at L = 20
xtail1a cs     vbn    t1     vss  sky130_fd_pr__nfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
xtail1b t1     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58

* 2000 um^2 each for 0.076 mV sigma, in weak inversion. The bulk is tied
* to the common source (isolated p-well, deep n-well in layout), so the
* inputs carry no common-mode charge from the line ends.
xin1    c1     ga     cs     cs   sky130_fd_pr__nfet_01v8      w=100  l=20   ad=29     as=29     pd=200.58 ps=200.58
xin2    c2     gb     cs     cs   sky130_fd_pr__nfet_01v8      w=100  l=20   ad=29     as=29     pd=200.58 ps=200.58

* Cascodes in the same well, gates on V_END, which is the inputs' common
* mode. Without them the integrator's DC gain left a loop gain of 10 and
* a tenth of the ends' offset. Low threshold and W/L = 50, so the pair
* keeps about 0.1 V on slow_cold.
xcas1   d1     vend   c1     cs   sky130_fd_pr__nfet_01v8_lvt  w=50   l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58
xcas2   nint   vend   c2     cs   sky130_fd_pr__nfet_01v8_lvt  w=50   l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58

* Low-threshold mirror, 2000 um^2 a side in three units of W/L = 15, so
* that the diode node stays 0.2 V above the pair's common source on
* slow_cold, where V_END reaches 1.07 V. The 2.5 Mohm source resistors drop
* 0.125 V and cut the loads' transconductance to about a fifth, so their
* 0.25 mV threshold sigma adds about 0.05 mV at the input, and the
* resistors' 0.17% another 0.05 mV.
xld1a   d1     d1     s1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=100  l=6.67 ad=29     as=29     pd=200.58 ps=200.58
xld1b   d1     d1     s1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=100  l=6.67 ad=29     as=29     pd=200.58 ps=200.58
xld1c   d1     d1     s1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=100  l=6.67 ad=29     as=29     pd=200.58 ps=200.58
xld2a   nint   d1     s2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=100  l=6.67 ad=29     as=29     pd=200.58 ps=200.58
xld2b   nint   d1     s2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=100  l=6.67 ad=29     as=29     pd=200.58 ps=200.58
xld2c   nint   d1     s2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=100  l=6.67 ad=29     as=29     pd=200.58 ps=200.58
xrs1    vdd    s1     vss         sky130_fd_pr__res_high_po    w=0.35 l=2570
xrs2    vdd    s2     vss         sky130_fd_pr__res_high_po    w=0.35 l=2570

* integrating capacitor, 2.2 pF, for a loop time constant of at least
* 40 us at the fastest corner. Both transconductances go as 1/U_T, so the
* loop is fastest on slow_cold and about 2.6 times slower at 105 C.
xcint   nint   vss                sky130_fd_pr__cap_mim_m3_1   w=33   l=33

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

* The pair compares the integrator with the mirror's diode node, which is
* where the integrator sits with the pair balanced. Its tail bounds the
* correction at 20 nA into 125 kohm, 2.5 mV either way. The pair's own
* offset lies behind the integrator and only centres the range.
* four 0.42/20 units in series give the 20 nA tail; two gave 40 nA
xtail2a t2a    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20   ad=0.12   as=0.12   pd=1.42   ps=1.42
xtail2b t2b    vbp    t2a    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20   ad=0.12   as=0.12   pd=1.42   ps=1.42
xtail2c t2c    vbp    t2b    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20   ad=0.12   as=0.12   pd=1.42   ps=1.42
xtail2d cs2    vbp    t2c    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20   ad=0.12   as=0.12   pd=1.42   ps=1.42
xout1   dm     dref   cs2    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58
xout2   vend_a ngate  cs2    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58

* Loop-gain probes, zero volts in normal use. The diode node carries
* signal too, so the loop is broken at both of the pair's gates.
vloopp  nint   ngate  dc 0 ac 0
vloopn  d1     dref   dc 0 ac 0

* long mirror, so the diode at 0.45 V and the output at V_END copy alike
xmd     dm     dm     vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58
xmo     vend_a dm     vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58

xrc     vend   vend_a vss         sky130_fd_pr__res_high_po    w=1    l=393

* ---------------------------------------------------------------------------
* Power-up hold, window detectors
* ---------------------------------------------------------------------------

* Each line end is compared with V_END by a weak-inversion pair on a
* 1 uA vbn unit. A branch above a quarter of its tail means the end lies
* within n*U_T*ln(3) of V_END, about 30 mV at -40 C and 50 mV at 105 C.
* Offsets here are tens of mV from mattering, so the devices are small.
xdta    dsa    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58
xdia    dla    end_a  dsa    vss  sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdra    dra    vend   dsa    vss  sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xlla    dla    dla    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xlra    dra    dra    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58

xdtb    dsb    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58
xdib    dlb    end_b  dsb    vss  sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdrb    drb    vend   dsb    vss  sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xllb    dlb    dlb    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xlrb    drb    drb    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58

* branch copies against a quarter-tail sink; each node goes high while
* its branch carries more than the sink
xcla    wla    dla    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcra    wra    dra    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xclb    wlb    dlb    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcrb    wrb    drb    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58
xkla    wla    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58
xkra    wra    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58
xklb    wlb    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58
xkrb    wrb    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Power-up hold, release
* ---------------------------------------------------------------------------

* The hold node follows vdd up through 1 pF and a 0.1 uA pull-up, and the
* four window outputs in series, with a quarter vbn unit at the foot, pull
* it down once both ends regulate. The net 0.15 uA against 1 pF opens the
* switches 3 to 6 us after both ends enter the window, which lets the ends'
* last start-up difference pass, and a brief excursion of an end does not
* reach the switches.
xpu     hold   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
xch     vdd    hold               sky130_fd_pr__cap_mim_m3_1   w=22   l=22
xw1     hold   wla    k1     vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xw2     k1     wra    k2     vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xw3     k2     wlb    k3     vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xw4     k3     wrb    k4     vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xfoot   k4     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Power-up hold, switches
* ---------------------------------------------------------------------------

* Regular-threshold, minimum width, and each sees only millivolts across
* it once open: the inputs sit at the ends, which regulate at V_END, the
* correction is at most 2.5 mV, and the integrator stays within about
* 70 mV of the diode node. Both inputs see the same junctions, so their
* leakage cancels to first order.
xsa     ga     hold   vend   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42
xsb     gb     hold   vend   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42
xss     ga     hold   gb     vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42
xsc     vend_a hold   vend   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42

* The integrator and the diode node sit 0.2 to 0.5 V below vdd, where an
* nfet gate at vdd cannot close, so the reset is a pfet on the inverted
* hold.
xsr     nint   run    d1     vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42
xinvp   run    hold   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42
xinvn   run    hold   vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42

* Common-source precharge. The pair's gate couples the common source up
* with V_END during the ramp, and its 100 nA tail alone took 30 us to pull
* it back, with the pair off. A follower of V_END at the pair's current
* density, on a 1 uA vbn unit, holds it in place until release.
xrep    vdd    vend   rep    rep  sky130_fd_pr__nfet_01v8      w=100  l=1    ad=29     as=29     pd=200.58 ps=200.58
xrepk   rep    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58
xscs    cs     hold   rep    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42

* wire loads
cwga    ga     vss    10f
cwgb    gb     vss    10f
cwnint  nint   vss    10f
cwd1    d1     vss    10f
cwhold  hold   vss    20f
cwrun   run    vss    5f
cwva    vend_a vss    10f

.ends spot_servo
