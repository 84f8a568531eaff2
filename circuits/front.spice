* ---------------------------------------------------------------------------
* front.spice  elevon-spot front end, 16 pixels to ratiometric output
* ---------------------------------------------------------------------------

.subckt spot_front pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13
+ pd14 pd15 vref ibias vout vdd vss

* ----------------------------------------------------------------- bias ----
xbias ibias vbn vbp vend vdd vss spot_bias

* ------------------------------------------------------------ conveyors ----
xconv0  pd0  mean diff0  vbp vdd vss spot_conveyor
xconv1  pd1  mean diff1  vbp vdd vss spot_conveyor
xconv2  pd2  mean diff2  vbp vdd vss spot_conveyor
xconv3  pd3  mean diff3  vbp vdd vss spot_conveyor
xconv4  pd4  mean diff4  vbp vdd vss spot_conveyor
xconv5  pd5  mean diff5  vbp vdd vss spot_conveyor
xconv6  pd6  mean diff6  vbp vdd vss spot_conveyor
xconv7  pd7  mean diff7  vbp vdd vss spot_conveyor
xconv8  pd8  mean diff8  vbp vdd vss spot_conveyor
xconv9  pd9  mean diff9  vbp vdd vss spot_conveyor
xconv10 pd10 mean diff10 vbp vdd vss spot_conveyor
xconv11 pd11 mean diff11 vbp vdd vss spot_conveyor
xconv12 pd12 mean diff12 vbp vdd vss spot_conveyor
xconv13 pd13 mean diff13 vbp vdd vss spot_conveyor
xconv14 pd14 mean diff14 vbp vdd vss spot_conveyor
xconv15 pd15 mean diff15 vbp vdd vss spot_conveyor

* ----------------------------------------------------------------- core ----
xcore mean diff0 diff1 diff2 diff3 diff4 diff5 diff6 diff7 diff8 diff9 diff10
+ diff11 diff12 diff13 diff14 diff15 end_a end_b vdd vss spot_core

* ------------------------------------------------------------ line ends ----
xend_a end_a in_a vend vbn trim_a vdd vss spot_end
xend_b end_b in_b vend vbn trim_b vdd vss spot_end

* -------------------------------------------------------- offset servo ----
xservo end_a end_b vend trim_a vbn vbp vdd vss spot_servo

* -------------------------------------------------------------- divider ----
xdiv in_a in_b fb fb2 tail vbp vdd vss spot_divider

* ---------------------------------------------------- op amps and scale ----
xamp1 mid sum  tail vbn vdd vss spot_opamp cc=36 rz=40 wd=64 ld=2
xamp2 mid fb   vout vbn vdd vss spot_opamp
xamp3 mid fb2  out2 vbn vdd vss spot_opamp
xscale vref mid fb vout fb2 out2 sum tail vss spot_scale

* -------------------------------------------- integrator power-up reset ----
xwake mid sum tail vbn vdd vss spot_wake

* ------------------------------------------------------ wire loads ----
* 0.1 fF per um of route, lengths from the floor plan estimate
cw_mean  mean  vss 40f
cw_vbn   vbn   vss 60f
cw_vbp   vbp   vss 60f
cw_vend  vend  vss 40f
cw_trima trim_a vss 20f
cw_trimb trim_b vss 20f
cw_in_a  in_a  vss 20f
cw_in_b  in_b  vss 20f
cw_fb    fb    vss 10f
cw_fb2   fb2   vss 10f
cw_tail  tail  vss 10f
cw_mid   mid   vss 20f
cw_sum   sum   vss 10f
cw_out2  out2  vss 10f
cw_vout  vout  vss 30f
.ends spot_front
