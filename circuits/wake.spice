* ---------------------------------------------------------------------------
* wake.spice  power-up reset of op amp 1's integrator
* ---------------------------------------------------------------------------

* While the supply ramps, the op amps' PMOS pairs, with their inputs near
* 0.5 V, have no headroom, and op amps 2 and 3 leave their outputs to their
* pull-ups. The unit-current loop is then open, and the current that R/2 +
* R/2 feeds into sum charges op amp 1's 20 pF integrator the wrong way:
* tail - sum reached -0.16 V on slow_cold by the time the op amps woke,
* against +0.09 V settled. Op amp 1 then slews it back at mid/(R Ci), about
* 60 mV/us, with both outputs at the bottom, for 5 us. This cell shorts the
* integrator until a replica of an op amp input stage conducts, so that the
* capacitor wakes near zero. Once the supply is up the switch is off and
* adds only its junctions and overlaps to tail and sum.
.subckt spot_wake mid sum tail vbn vdd vss

* replica tail: one vbn unit, 1 uA, into a 32/1 diode and a 32/1 copy,
* the density of the op amps' 256/1 tail at 8 uA
xwb   ptw   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=1   l=4    ad=0.29  as=0.29  pd=2.58   ps=2.58
xwd   ptw   ptw   vdd   vdd  sky130_fd_pr__pfet_01v8      w=32  l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58
xwt   rs    ptw   vdd   vdd  sky130_fd_pr__pfet_01v8      w=32  l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58

* replica input device on mid, 256/0.5 at up to 1 uA: twice the current
* density of one side of the op amps' 2048/0.5 pair, so it needs about
* 20 mV more of the supply than they do. A 64/0.5 replica against half a
* unit released only at 1.55 V on slow_cold, 70 mV below the least supply.
xwi   dn    mid   rs    vdd  sky130_fd_pr__pfet_01v8      w=256 l=0.5  ad=74.24 as=74.24 pd=512.58 ps=512.58

* sink of about a quarter of a vbn unit: dn rises once the replica carries
* more than that, at 1.52 V on slow_cold, 1.35 V at typical and 1.19 V on
* fast_hot (10 us ramps), and sits within 15 mV of vdd once the supply is up
xwk   dn    vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=1   l=16   ad=0.29  as=0.29  pd=2.58   ps=2.58

* the switch across the integrator: tail and sum sit near 0.5 to 0.6 V
* while the supply is below 1.5 V, so only a wide low-threshold pfet with
* its gate at vss carries the 0.6 uA from R/2 + R/2 with a small drop. A
* 4/0.5 switch let tail - sum reach -0.16 V; 100/0.35 holds it within
* 40 mV. Off, its gate is at vdd and it lies across the 20 pF capacitor.
xws   tail  dn    sum   vdd  sky130_fd_pr__pfet_01v8_lvt  w=100 l=0.35 ad=29    as=29    pd=200.58 ps=200.58

.ends spot_wake
