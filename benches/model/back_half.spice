* ---------------------------------------------------------------------------
* back_half.spice  divider, op amps and scale from end currents
* ---------------------------------------------------------------------------

* The end currents come from sources iend_a and iend_b into in_a and in_b,
* written by the model bench in place of the line-end drains.

* ---------------------------------------------------------------------------
* Supplies, bias and pins
* ---------------------------------------------------------------------------

vsup    vsup     0        {vdd}
rsup    vsup     vdd      1
rgnd    vss      0        1

ibias   vsup     ibias    5u
ribias  vsup     ibias    10meg

xbias   ibias    vbn      vbp      vend     vdd      vss      spot_bias

* reference, 1.0 V through 1 kohm
vrefsrc vrefsrc  0        1.0
rref    vrefsrc  vref     1k

* ---------------------------------------------------------------------------
* Divider, op amps and scale
* ---------------------------------------------------------------------------

xdiv    in_a     in_b     fb       fb2      tail     vbp      vdd      vss      spot_divider
xamp1   mid      sum      tail     vbn      vdd      vss      spot_opamp cc=36 rz=40 wd=64 ld=2
xamp2   mid      fb       vout     vbn      vdd      vss      spot_opamp
xamp3   mid      fb2      out2     vbn      vdd      vss      spot_opamp
xscale  vref     mid      fb       vout     fb2      out2     sum      tail     vss      spot_scale
xwake   mid      sum      tail     vbn      vdd      vss      spot_wake

* output load
cload   vout     vss      2p

* wire loads, as in spot_front
cw_vbn  vbn      vss      60f
cw_vbp  vbp      vss      60f
cw_vend vend     vss      30f
cw_in_a in_a     vss      20f
cw_in_b in_b     vss      20f
cw_fb   fb       vss      10f
cw_fb2  fb2      vss      10f
cw_tail tail     vss      10f
cw_mid  mid      vss      20f
cw_sum  sum      vss      10f
cw_out2 out2     vss      10f
