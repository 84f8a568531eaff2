* ---------------------------------------------------------------------------
* front_half.spice  conveyors, core, line ends and divider inputs
* ---------------------------------------------------------------------------

* Pixel currents come from sinks ipd0..ipd15 on pd0..pd15, written by the
* model bench. Every current between blocks passes a zero-volt source, so
* that the copies, the mean bus and the end currents are read directly.

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vsup    vsup   0      {vdd}
rsup    vsup   vdd    1
rgnd    vss    0      1

ibias   vsup   ibias  5u
ribias  vsup   ibias  10meg

xbias   ibias  vbn    vbp    vend   vdd    vss    spot_bias

* ---------------------------------------------------------------------------
* Conveyors and core
* ---------------------------------------------------------------------------

* photodiode capacitance, which the conveyor loops are compensated for
cpd0   pd0    vss    0.5p
cpd1   pd1    vss    0.5p
cpd2   pd2    vss    0.5p
cpd3   pd3    vss    0.5p
cpd4   pd4    vss    0.5p
cpd5   pd5    vss    0.5p
cpd6   pd6    vss    0.5p
cpd7   pd7    vss    0.5p
cpd8   pd8    vss    0.5p
cpd9   pd9    vss    0.5p
cpd10  pd10   vss    0.5p
cpd11  pd11   vss    0.5p
cpd12  pd12   vss    0.5p
cpd13  pd13   vss    0.5p
cpd14  pd14   vss    0.5p
cpd15  pd15   vss    0.5p

xconv0  pd0  mean_0  copy_0  vbp  vdd  vss  spot_conveyor
xconv1  pd1  mean_1  copy_1  vbp  vdd  vss  spot_conveyor
xconv2  pd2  mean_2  copy_2  vbp  vdd  vss  spot_conveyor
xconv3  pd3  mean_3  copy_3  vbp  vdd  vss  spot_conveyor
xconv4  pd4  mean_4  copy_4  vbp  vdd  vss  spot_conveyor
xconv5  pd5  mean_5  copy_5  vbp  vdd  vss  spot_conveyor
xconv6  pd6  mean_6  copy_6  vbp  vdd  vss  spot_conveyor
xconv7  pd7  mean_7  copy_7  vbp  vdd  vss  spot_conveyor
xconv8  pd8  mean_8  copy_8  vbp  vdd  vss  spot_conveyor
xconv9  pd9  mean_9  copy_9  vbp  vdd  vss  spot_conveyor
xconv10 pd10 mean_10 copy_10 vbp  vdd  vss  spot_conveyor
xconv11 pd11 mean_11 copy_11 vbp  vdd  vss  spot_conveyor
xconv12 pd12 mean_12 copy_12 vbp  vdd  vss  spot_conveyor
xconv13 pd13 mean_13 copy_13 vbp  vdd  vss  spot_conveyor
xconv14 pd14 mean_14 copy_14 vbp  vdd  vss  spot_conveyor
xconv15 pd15 mean_15 copy_15 vbp  vdd  vss  spot_conveyor

* mean-bus copies
vmean0  mean_0  mean  0
vmean1  mean_1  mean  0
vmean2  mean_2  mean  0
vmean3  mean_3  mean  0
vmean4  mean_4  mean  0
vmean5  mean_5  mean  0
vmean6  mean_6  mean  0
vmean7  mean_7  mean  0
vmean8  mean_8  mean  0
vmean9  mean_9  mean  0
vmean10 mean_10 mean  0
vmean11 mean_11 mean  0
vmean12 mean_12 mean  0
vmean13 mean_13 mean  0
vmean14 mean_14 mean  0
vmean15 mean_15 mean  0

* difference-node copies
vdiff0  copy_0 diff0 0
vdiff1  copy_1 diff1 0
vdiff2  copy_2 diff2 0
vdiff3  copy_3 diff3 0
vdiff4  copy_4 diff4 0
vdiff5  copy_5 diff5 0
vdiff6  copy_6 diff6 0
vdiff7  copy_7 diff7 0
vdiff8  copy_8 diff8 0
vdiff9  copy_9 diff9 0
vdiff10 copy_10 diff10 0
vdiff11 copy_11 diff11 0
vdiff12 copy_12 diff12 0
vdiff13 copy_13 diff13 0
vdiff14 copy_14 diff14 0
vdiff15 copy_15 diff15 0

xcore   mean   diff0  diff1  diff2  diff3  diff4  diff5  diff6  diff7
+       diff8 diff9 diff10 diff11 diff12 diff13 diff14 diff15 end_a end_b vdd vss spot_core

* ---------------------------------------------------------------------------
* Line ends and divider
* ---------------------------------------------------------------------------

xend_a  end_a out_a vend vbn trim_a vdd vss spot_end
xend_b  end_b out_b vend vbn trim_b vdd vss spot_end

* end A's reference from the offset servo, as in spot_front
xservo  end_a  end_b  vend   trim_a vbn    vbp    vdd    vss    spot_servo

* end currents
vend_a  out_a  in_a   0
vend_b  out_b  in_b   0

xdiv    in_a   in_b   out_p  out_n  tail   vbp    vdd    vss    spot_divider

* output drains held where op amps 2 and 3 hold them
vout_p  out_p  vss    0.5
vout_n  out_n  vss    0.5

* tail gate from a replica of the tail device, about 2.5 uA
xtp0    tail   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xtp1    tail   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xtp2    tail   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xtr     tail   tail   vss    vss  sky130_fd_pr__nfet_01v8  w=40  l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58

* wire loads, as in spot_front
cw_mean mean   vss    40f
cw_vbn  vbn    vss    60f
cw_vbp  vbp    vss    60f
cw_vend vend   vss    40f
cw_trma trim_a vss    20f
cw_trmb trim_b vss    20f
cw_in_a in_a   vss    20f
cw_in_b in_b   vss    20f
