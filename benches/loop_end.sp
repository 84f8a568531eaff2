* loop_end.sp  line-end regulation loop gain of spot_end over the end currents of every row
.include ../circuits/bias.spice
.include ../circuits/line.spice
.include ../circuits/end.spice
.include ../circuits/divider.spice

.param vdd=1.8

* The loop is broken at the probe vloop of end A, between the line and the
* amplifier's inverting input. The line side is near 200 kohm at the
* smallest currents, which is not small against the input gate, so a
* voltage run and a current run at the same break are combined by
* Middlebrook's formula.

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

* current injection into the line side of the break
iinj    0        end_a    dc 0 ac 0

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

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------

.control
set num_threads=1

let worst = 1000
let least_db = 1000
let count = 0
let points = 0
* End currents at k = 1, from the photodiode bench's spot over the inner
* 12 pixels: the least of any row is 116 nA (0.5 uA, width 1.00, x = 1.50),
* the largest at 10 uA is 22.4 uA (width 2.00, x = 1.50). The pixel copies
* divide both by k.
let k = 4/3
let least = 0.116e-6/k
let largest = 22.4e-6/k
let steps = 8

let step = 0
while step le steps
  let target = least*(largest/least)^(step/steps)
  let step = step + 1
  let points = points + 1

  * The spot sits at tap 15 for the small currents and moves to tap 0 once
  * end A needs more than 31/32 of the least line current, 32 times the
  * least end current. End B then carries the least end current up to 31
  * times it.
  let ia = target
  let total = 32*least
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
    alter @v.xend_a.vloop[acmag] = 1
    alter iinj acmag = 0
    ac dec 20 1 1e9
    let tv = -v(end_a)/v(xend_a.sense)
    let amp = v(xend_a.gate)/(v(xend_a.sense) - v(vend))
    set voltage_plot = "$curplot"
    alter @v.xend_a.vloop[acmag] = 0
    alter iinj acmag = 1
    ac dec 20 1 1e9
    alter iinj acmag = 0
    let tv = {$voltage_plot}.tv
    let amp_db = db({$voltage_plot}.amp)
    let iy = i(v.xend_a.vloop)
    let ti = (1 - iy)/iy
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(loopgain)
    let phase_deg = 180/pi*cph(loopgain)

    * amplifier gain at 1 Hz
    let dc_db = amp_db[0]
    if dc_db lt least_db
      let least_db = dc_db
    end

    source benches/phase_margin.ctl
    let loop_db = gain_db[0]
    if nfall gt 0
      echo "I_A $current A: amplifier $&dc_db dB, loop $&loop_db dB at 1 Hz, $&nfall crossing(s), last near $&fc Hz, margin $&margin deg"
      let count = count + 1
      if margin lt worst
        let worst = margin
      end
    else
      echo "I_A $current A: amplifier $&dc_db dB, no 0 dB crossing"
    end
  else
    echo "I_A $&target A: operating point not found"
  end
  destroy all
end

if count = points
  echo "pm_deg = $&worst"
  echo "gain_db = $&least_db"
else
  echo "loop_end: margin found at $&count of $&points points, no figure"
end
.endc
.end
