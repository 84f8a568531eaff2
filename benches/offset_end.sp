* offset_end.sp  line-end voltage difference at a mid-array spot
.include ../circuits/bias.spice
.include ../circuits/line.spice
.include ../circuits/end.spice
.include ../circuits/divider.spice

.param vdd=1.8

* The spot sits between pixels 7 and 8 with 0.32 uA on the line, so each
* end carries 0.16 uA. A difference between the two ends drives a current
* through the whole line, and offset_mv is that difference.

* ---------------------------------------------------------------------------
* Supplies and bias pin
* ---------------------------------------------------------------------------

vsup    vsup     0        {vdd}
rsup    vsup     vdd      1
rgnd    vss      0        1

ibias   vsup     ibias    5u
ribias  vsup     ibias    10meg

xbias   ibias    vbn      vbp      vend     vdd      vss      spot_bias

* ---------------------------------------------------------------------------
* Line and its two ends
* ---------------------------------------------------------------------------

itap7   vdd      tap7     0.16u
itap8   vdd      tap8     0.16u

xline   end_a    tap0     tap1     tap2     tap3     tap4     tap5     tap6
+       tap7     tap8     tap9     tap10    tap11    tap12    tap13    tap14
+       tap15    end_b    vss      spot_line

xend_a  end_a in_a vend vbn trim_a vdd vss spot_end
xend_b  end_b in_b vend vbn trim_b vdd vss spot_end

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------

xdiv    in_a     in_b     out_p    out_n    tail     vbp      vdd      vss      spot_divider

* output drains held where op amps 2 and 3 hold them
vout_p  out_p    vss      0.5
vout_n  out_n    vss      0.5

* tail gate from a replica of the tail device
xtp0    tail     vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xtp1    tail     vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xtp2    tail     vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xtr     tail     tail     vss      vss  sky130_fd_pr__nfet_01v8  w=40  l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58

* wire loads
cw_vbn  vbn      vss      60f
cw_vbp  vbp      vss      60f
cw_vend vend     vss      30f
cw_in_a in_a     vss      20f
cw_in_b in_b     vss      20f
cw_tail tail     vss      10f

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

.control
set num_threads=1
op

* Both ends must sit within 20 mV of V_END, or the amplifiers are not
* regulating and no figure is printed.
strcmp ran "$curplot" "const"
if $ran ne 0
  let common_a = abs(v(end_a) - v(vend))
  let common_b = abs(v(end_b) - v(vend))
  if common_a lt 0.02 & common_b lt 0.02
    let offset = 1000*(v(end_a) - v(end_b))
    echo "offset_mv = $&offset"
  else
    echo "offset_end: the line ends are not regulated, no figure"
  end
else
  echo "offset_end: the operating point failed, no figure"
end
.endc
.end
