* offset_servo.sp  line-end voltage difference with the offset servo in place
.include ../circuits/bias.spice
.include ../circuits/line.spice
.include ../circuits/end.spice
.include ../circuits/servo.spice
.include ../circuits/divider.spice

.param vdd=1.8

* The spot sits between pixels 7 and 8 with 0.32 uA on the line, so each
* end carries 0.16 uA. offset_mv is what remains of V_A - V_B with the
* servo trimming end A: the servo's own offset and the part of the ends'
* offset that its finite loop gain leaves.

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
xservo  end_a    end_b    vend     trim_a   vbn      vbp      vdd      vss      spot_servo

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
cw_vend vend     vss      40f
cw_trma trim_a   vss      20f
cw_trmb trim_b   vss      20f
cw_in_a in_a     vss      20f
cw_in_b in_b     vss      20f
cw_tail tail     vss      10f

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

.options reltol=1e-6

.control
set num_threads=1
op

* Both ends must sit within 20 mV of V_END with the hold released, or
* no figure is printed.
strcmp ran "$curplot" "const"
if $ran ne 0
  let common_a = abs(v(end_a) - v(vend))
  let common_b = abs(v(end_b) - v(vend))
  let held = v(xservo.hold)
  if common_a lt 0.02 & common_b lt 0.02 & held lt 0.3
    let offset = 1000*(v(end_a) - v(end_b))
    let correction = 1e9*i(v.xservo.vtrim)
    echo "correction_na = $&correction"
    echo "offset_mv = $&offset"

    * Leakage into each servo input, read across its 1 Mohm. The reading
    * moves by 0.1354 pitch per mV, and the figure takes the larger input
    * as wholly unmatched.
    let leak_a = 1e12*(v(end_a) - v(xservo.ga))/1e6
    let leak_b = 1e12*(v(end_b) - v(xservo.gb))/1e6
    let leak_difference = leak_a - leak_b
    let leak_worst = abs(leak_a)
    if abs(leak_b) gt leak_worst
      let leak_worst = abs(leak_b)
    end
    let leak_pitch = 0.1354*1000*leak_worst*1e-12*1e6
    echo "input leakage: A $&leak_a pA, B $&leak_b pA, difference $&leak_difference pA"
    echo "leakage_pitch = $&leak_pitch"
  else
    echo "offset_end: the line ends are not regulated, no figure"
  end
else
  echo "offset_end: the operating point failed, no figure"
end
.endc
.end
