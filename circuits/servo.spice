* ---------------------------------------------------------------------------
* servo.spice  slow line-end offset servo with power-up hold
* ---------------------------------------------------------------------------

.subckt spot_servo end_a end_b vend trim vbn vbp vdd vss

* ---------------------------------------------------------------------------
* Input filters
* ---------------------------------------------------------------------------

* 1 Mohm each, against about 4 pF of pair gate: the filter keeps the end
* amplifiers' fast error out of the integrator and stays a decade above
* the servo's crossover
xra     end_a  ra     vss         sky130_fd_pr__res_high_po    w=1    l=3150
xrb     end_b  rb     vss         sky130_fd_pr__res_high_po    w=1    l=3150

* Series switches, open during the hold, so that the line ends, which only
* the tap currents charge at power-up, see no load through the filters.
* Tied to the precharge, each filter drew up to 100 nA from its end and
* start-up took 2 us longer. They carry no current once closed, and are
* low-threshold pfets because their 0.65 to 1.1 V leaves a regular device
* with its n-well on vdd almost off at 1.62 V.
xsra    ra     held   ga     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrb    rb     held   gb     vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Integrator, input stage
* ---------------------------------------------------------------------------

* 400 nA tail. At 100 nA the mirror's diode node settled over 30 us, and
* every common-mode move of the stage after power-up reached the
* integrator through it.
xtail1  cs     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=10   ad=0.29   as=0.29   pd=2.58   ps=2.58

* 2000 um^2 each for 0.076 mV sigma, in weak inversion, on the substrate.
* Tied to the common source, the pair's well carried the gates with it,
* and as the common source settled after the ramp it pulled the inputs
* 30 mV below the precharge, which they then drew back from the line ends
* at release. On the substrate the gates load their filters, which the
* precharge buffer charges during the hold.
xin1    c1     ga     cs     vss  sky130_fd_pr__nfet_01v8      w=100  l=20   ad=29     as=29     pd=200.58 ps=200.58
xin2    c2     gb     cs     vss  sky130_fd_pr__nfet_01v8      w=100  l=20   ad=29     as=29     pd=200.58 ps=200.58

* Low-threshold cascodes on V_END. They sit a threshold difference (0.15
* to 0.25 V) above the common source, which keeps the pair saturated, and
* raise the integrator's resistance from about 40 Mohm, where the output
* stage's 0.035 V/V left 16 to 19 dB of loop gain at 0.1 Hz.
xcas1   d1     vend   c1     vss  sky130_fd_pr__nfet_01v8_lvt  w=50   l=2    ad=14.5   as=14.5   pd=100.58 ps=100.58
xcas2   nint   vend   c2     vss  sky130_fd_pr__nfet_01v8_lvt  w=50   l=2    ad=14.5   as=14.5   pd=100.58 ps=100.58

* Low-threshold mirror, 1800 um^2 a side in three 30/20 units. At W/L = 15
* the loads' Vsg fell to 44 mV on fast_hot, below the 4 U_T they need to
* stay saturated, and the integrator's gain fell to 11. At W/L = 4.5 the
* diode node still stays 0.2 V above the pair's common source on
* slow_cold, where V_END reaches 1.07 V. The 625 kohm source resistors
* drop 0.125 V and cut the loads' transconductance to about a fifth, so
* their 0.26 mV threshold sigma adds about 0.05 mV at the input, and the
* resistors' 0.11% another 0.03 mV.
xld1a   d1     d1     s1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=30   l=20   ad=8.7    as=8.7    pd=60.58  ps=60.58
xld1b   d1     d1     s1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=30   l=20   ad=8.7    as=8.7    pd=60.58  ps=60.58
xld1c   d1     d1     s1     vdd  sky130_fd_pr__pfet_01v8_lvt  w=30   l=20   ad=8.7    as=8.7    pd=60.58  ps=60.58
xld2a   nint   d1     s2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=30   l=20   ad=8.7    as=8.7    pd=60.58  ps=60.58
xld2b   nint   d1     s2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=30   l=20   ad=8.7    as=8.7    pd=60.58  ps=60.58
xld2c   nint   d1     s2     vdd  sky130_fd_pr__pfet_01v8_lvt  w=30   l=20   ad=8.7    as=8.7    pd=60.58  ps=60.58
xrs1    vdd    s1     vss         sky130_fd_pr__res_high_po    w=1    l=1970
xrs2    vdd    s2     vss         sky130_fd_pr__res_high_po    w=1    l=1970

* Source-resistor bypass during the hold. Through the resistors the loads
* charged the diode node and the integrator, 14 pF each, for over 10 us
* after the ramp, with the pair in triode; its common source then fell
* 0.15 V and drew the gates' charge from V_END through the precharge. The
* bypass opens 1 to 6 us before the switches (slow_cold to fast_hot). The
* two nodes then settle to the resistors' drop over about 11 us, and the
* balance capacitor keeps them together while they do.
xbs1    s1     early  vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xbs2    s2     early  vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Integrating capacitor, 17.5 pF, for a loop time constant near 75 us,
* which keeps a settling step's excursion under 0.01 pitch. Both transconductances go as 1/U_T, so the
* loop is fastest on slow_cold. It stands well above the diode node's
* 7 pF of load gate, whose common-mode moves it would otherwise copy.
* At power-up the loads charge it through the reset within about 5 us.
* Returned to vdd it started above the diode node's level with the loads
* off, and the pair took 20 us to bring it down.
xcint   nint   vss                sky130_fd_pr__cap_mim_m3_1   w=94   l=94

* Balance capacitor. The diode node carries 6.6 pF of load gate and the
* integrator 18 pF in all, so 11.4 pF more on the diode node lets both
* move together while the stage settles its common mode, as it does for
* tens of us after power-up. Unbalanced, that settling reached the
* integrator as a 3 mV correction.
xcbal   d1     vss                sky130_fd_pr__cap_mim_m3_1   w=76   l=76

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------

* The pair compares the integrator with the mirror's diode node, which is
* where the integrator sits with the pair balanced. Its tail, about 83 nA,
* bounds the current into end A's amplifier and so the correction, at 31,
* 39 and 51 uV per nA on slow_cold, typical and fast_hot, to 2.6, 3.2 and
* 4.2 mV, 3.5 sigma of the ends' difference or more. At 67 nA the bound
* was 2.1 mV on slow_cold. Its offset lies behind the integrator and only centres
* the range. An NMOS pair, because the diode node reaches 1.7 V on
* fast_hot, where a PMOS pair above it starved its tail. During the hold
* the integrator is reset onto the diode node, so the pair is balanced and
* the correction stays within about 1 nA of zero. A tail switched off
* during the hold let the source mirror turn on before the sink mirror at
* release, and the correction swung by 30 nA (0.16 pitch at typical).
xtail2a t2a    vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=12   ad=0.15   as=0.15   pd=1.58   ps=1.58
xtail2b cs2    vbn    t2a    vss  sky130_fd_pr__nfet_01v8      w=0.5  l=12   ad=0.15   as=0.15   pd=1.58   ps=1.58
xout1   p1     ngate  cs2    vss  sky130_fd_pr__nfet_01v8      w=10   l=10   ad=2.9    as=2.9    pd=20.58  ps=20.58
xout2   p2     dref   cs2    vss  sky130_fd_pr__nfet_01v8      w=10   l=10   ad=2.9    as=2.9    pd=20.58  ps=20.58

* Loop-gain probes, zero volts in normal use. The diode node carries
* signal too, so the loop is broken at both of the pair's gates.
vloopp  nint   ngate  dc 0 ac 0
vloopn  d1     dref   dc 0 ac 0

* The integrator side's current sources into end A's amplifier, the
* reference side's sinks from it through a second mirror. Long devices
* for a copy error near 1% across their unequal drain voltages, and small
* gates that the branches charge within the power-up hold. The correction
* enters as a current at the amplifier's first-stage output rather than as
* a separate reference: behind a resistor of its own, end A's reference
* took the kicks of its input gate on every step alone, where the shared
* V_END turns both ends' kicks into a common move, and settling on
* slow_cold read 5.43 us against 5.09 us.
xpm1    p1     p1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58
xpo1    corr   p1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58
xpm2    p2     p2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58
xpo2    dm     p2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=20   ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd     dm     dm     vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmo     corr   dm     vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58

* correction current probe, zero volts
vtrim   corr   trim   dc 0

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
* four window outputs in series, with a fifth of a vbn unit at the foot,
* pull it down once both ends regulate. The net 0.1 uA against 1 pF opens
* the switches 10 to 16 us after both ends enter the window, after the
* reading has settled and the servo's own stage has settled its common
* mode, and a brief excursion of an end does not reach the switches.
xpu     hold   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58
xch     vdd    hold               sky130_fd_pr__cap_mim_m3_1   w=22   l=22
xw1     hold   wla    k1     vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xw2     k1     wra    k2     vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xw3     k2     wlb    k3     vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xw4     k3     wrb    k4     vss  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xfoot   k4     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Power-up hold, switches
* ---------------------------------------------------------------------------

* Regular-threshold nfets, and each sees only millivolts across it once
* open: the inputs sit at the line ends, which regulate at V_END, and the
* precharge buffer follows V_END. Both inputs see the same junctions, so
* their leakage cancels to first order.
xsa     ga     held   vpre   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsb     gb     held   vpre   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xss     ga     held   gb     vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* pfet halves of each switch, because V_END reaches 1.07 V on slow_cold,
* where an nfet with its gate at 1.62 V stays open. They are low-threshold
* devices with their n-well on the precharge: a regular pfet stays open
* there with 1.04 V of gate drive, and an n-well on vdd adds 0.55 V of
* back bias. Open, each has its gate 0.6 V or more above both terminals
* and millivolts across it, so it leaks far less than the 74 pA that
* would cost 0.01 pitch.
xspa    ga     run    vpre   vpre sky130_fd_pr__pfet_01v8_lvt     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xspb    gb     run    vpre   vpre sky130_fd_pr__pfet_01v8_lvt     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsps    ga     run    gb     vpre sky130_fd_pr__pfet_01v8_lvt     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Dummies on the opposite edge, each the size of the half channels that
* its input sees, take back the switches' charge at release. Without them,
* with the pair in its own well, the inputs jumped 90 mV at release, drew
* it back from the line ends through 1 Mohm, and the reading dipped by
* 0.8 pitch.
xdma    ga     run    ga     vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdmb    gb     run    gb     vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdpa    ga     held   ga     vpre sky130_fd_pr__pfet_01v8_lvt     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdpb    gb     held   gb     vpre sky130_fd_pr__pfet_01v8_lvt     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Precharge buffer. The pair's gates take their charge during the ramp,
* and drawn from V_END directly that pulled V_END down 40 mV and released
* it at the end of the hold, which moved both line ends and the reading by
* 1.2 pitch. A unity-gain stage on
* two vbn units supplies it instead. Its pair is long, because with 1 um
* devices the unequal drain voltages left the precharge 40 mV low, and the
* inputs drew that step from the line ends at release.
xbta    bs     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58
xbtb    bs     vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58
xbi1    bd     vend   bs     vss  sky130_fd_pr__nfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xbi2    vpre   vpre   bs     vss  sky130_fd_pr__nfet_01v8      w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xbl1    bd     bd     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58
xbl2    vpre   bd     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58

* The integrator and the diode node sit 0.2 to 0.9 V below vdd, where an
* nfet gate at vdd cannot close, so the reset is a pfet on the inverted
* hold, low-threshold in its own n-well on the diode node. A regular pfet
* stayed off at 0.9 V of gate drive while the loads charged the two nodes
* after the ramp. Leakage here enters the integrator, where a nA is
* 0.2 mV at the input only, not the inputs' 74 pA.
xsr     nint   run    d1     d1   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Inverting stages square the hold node's slow fall, so that every switch
* opens at once. On the slow edge alone the switches opened 4 us apart and
* the correction left zero. The first stage is ratioed to switch near
* 0.55 V of the hold node; the second one, near 0.8 V, opens the
* source-resistor bypass first.
xinvp   run    hold   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=2    ad=0.12   as=0.12   pd=1.42   ps=1.42
xinvn   run    hold   vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xerp    early  hold   vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xern    early  hold   vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=4    ad=0.12   as=0.12   pd=1.42   ps=1.42
xbufp   held   run    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42
xbufn   held   run    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.12   as=0.12   pd=1.42   ps=1.42

* wire loads
cwga    ga     vss    10f
cwra    ra     vss    5f
cwrb    rb     vss    5f
cwgb    gb     vss    10f
cwnint  nint   vss    10f
cwc1    c1     vss    5f
cwc2    c2     vss    5f
cwd1    d1     vss    10f
cwhold  hold   vss    20f
cwrun   run    vss    5f
cwheld  held   vss    10f
cwearly early  vss    5f
cwcorr  corr   vss    5f
cwvpre  vpre   vss    20f

.ends spot_servo
