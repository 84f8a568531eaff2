* loop_divider.sp  loop gain of the divider's A input diode, 20 nA to 14 uA
.include ../circuits/bias.spice
.include ../circuits/line.spice
.include ../circuits/end.spice
.include ../circuits/divider.spice

.param vdd=1.8

* The loop is broken at the divider's probe vloopa, between the drain of
* the A input device and the gates that it drives. The drain side is the
* end device's regulated output, far above the 2 pF of those gates, so a
* voltage run alone would miss the dominant pole. A voltage run and a
* current run at the same break are combined by Middlebrook's formula.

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

* light stand-ins at the two outer taps
itap0   vdd      tap0     0
itap15  vdd      tap15    0

xline   end_a    tap0     tap1     tap2     tap3     tap4     tap5     tap6
+       tap7     tap8     tap9     tap10    tap11    tap12    tap13    tap14
+       tap15    end_b    vss      spot_line

xend_a  end_a drain_a vend vbn trim_a vdd vss spot_end
xend_b  end_b in_b vend vbn trim_b vdd vss spot_end

* end A current
vmeas_a drain_a  in_a     0


* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------

xdiv    in_a     in_b     out_p    out_n    tail     vbp      vdd      vss      spot_divider

* output drains held where op amps 2 and 3 hold them
vout_p  out_p    vss      0.5
vout_n  out_n    vss      0.5

* tail gate from a replica of the tail device
* Two vbp units and a half unit give about 2.5 uA.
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

* current injection into the drain side of the break
iinj    0        in_a     dc 0 ac 0

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------

.control
set num_threads=1

let worst = 1000
let count = 0
let points = 0
foreach target 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6 1e-5 1.4e-5
  let points = points + 1

  * The spot sits at tap 15 for the small currents and moves to tap 0
  * above 0.62 uA, with at least 0.64 uA on the line. End B then carries
  * 0.02 to 0.62 uA. The range is that of k = 2.
  let ia = $target
  let total = 0.64e-6
  if ia*32/31 gt total
    let total = ia*32/31
  end
  let ib = total - ia
  let i0 = (31*ia - ib)/30
  let i15 = (31*ib - ia)/30
  if i15 lt 0
    let i15 = 0
  end
  alter itap0 dc = $&i0
  alter itap15 dc = $&i15
  op

  * Both ends must hold the line within 5 mV of V_END, or the point is
  * not counted.
  let settled = 0
  strcmp ran "$curplot" "const"
  if $ran ne 0
    let measured = i(vmeas_a)
    set current = "$&measured"
    let offset_a = abs(v(end_a) - v(vend))
    let offset_b = abs(v(end_b) - v(vend))
    if offset_a lt 0.005 & offset_b lt 0.005
      let settled = 1
    end
  end

  if settled = 1

    * voltage run, then current run at the same break
    alter @v.xdiv.vloopa[acmag] = 1
    alter iinj acmag = 0
    ac dec 20 1 1e10
    let tv = -v(in_a)/v(xdiv.gate_a)
    set voltage_plot = "$curplot"
    alter @v.xdiv.vloopa[acmag] = 0
    alter iinj acmag = 1
    ac dec 20 1 1e10
    alter iinj acmag = 0
    let tv = {$voltage_plot}.tv
    let iy = i(v.xdiv.vloopa)
    let ti = (1 - iy)/iy
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(loopgain)
    let phase_deg = 180/pi*cph(loopgain)

    source benches/phase_margin.ctl
    let loop_db = gain_db[0]
    if nfall gt 0
      echo "I_A $current A: $&loop_db dB at 1 Hz, $&nfall crossing(s), last near $&fc Hz, margin $&margin deg"
      let count = count + 1
      if margin lt worst
        let worst = margin
      end
    else
      echo "I_A $current A: no 0 dB crossing"
    end
  else
    echo "I_A $target A: operating point not found"
  end
  destroy all
end

if count = points
  echo "pm_deg = $&worst"
else
  echo "loop_divider: margin found at $&count of $&points points, no figure"
end
.endc
.end
