* ---------------------------------------------------------------------------
* core.spice  subtractor, rectifiers and position line
* ---------------------------------------------------------------------------

.subckt spot_core mean diff0 diff1 diff2 diff3 diff4 diff5 diff6 diff7 diff8 diff9 diff10 diff11 diff12 diff13 diff14 diff15 end_a end_b vdd vss

xsub mean diff0 diff1 diff2 diff3 diff4 diff5 diff6 diff7 diff8 diff9 diff10 diff11 diff12 diff13 diff14 diff15 vdd vss spot_subtractor

* rectifiers
xrect0  diff0 tap0 vdd vss spot_rectifier
xrect1  diff1 tap1 vdd vss spot_rectifier
xrect2  diff2 tap2 vdd vss spot_rectifier
xrect3  diff3 tap3 vdd vss spot_rectifier
xrect4  diff4 tap4 vdd vss spot_rectifier
xrect5  diff5 tap5 vdd vss spot_rectifier
xrect6  diff6 tap6 vdd vss spot_rectifier
xrect7  diff7 tap7 vdd vss spot_rectifier
xrect8  diff8 tap8 vdd vss spot_rectifier
xrect9  diff9 tap9 vdd vss spot_rectifier
xrect10 diff10 tap10 vdd vss spot_rectifier
xrect11 diff11 tap11 vdd vss spot_rectifier
xrect12 diff12 tap12 vdd vss spot_rectifier
xrect13 diff13 tap13 vdd vss spot_rectifier
xrect14 diff14 tap14 vdd vss spot_rectifier
xrect15 diff15 tap15 vdd vss spot_rectifier

xline end_a tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 end_b vss spot_line

.ends spot_core
