* loop_servo.sp  offset servo loop gain through end A over the end currents
.include ../circuits/bias.spice
.include ../circuits/line.spice
.include ../circuits/end.spice
.include ../circuits/servo.spice
.include ../circuits/divider.spice

.param vdd=1.8

* The loop is broken at the servo's output pair, whose gates follow the
* integrator and the input stage's diode node. Both probes take half of a
* differential run. The gates are small against the 17.5 pF integrator
* and the diode node's balance capacitor, so a voltage run alone gives the
* loop gain.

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
* Line, its two ends and the servo
* ---------------------------------------------------------------------------

* light stand-ins at the two outer taps
itap0   vdd      tap0     0
itap15  vdd      tap15    0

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

* tail gate from a replica of the tail device, about 2.5 uA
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
* Sweep
* ---------------------------------------------------------------------------

.control
set num_threads=1

* End currents as in loop_end, at k = 1 from the photodiode bench's spot
* over the inner 12 pixels: the least of any row is 116 nA (0.5 uA, width
* 1.00, x = 1.50), the largest at 10 uA is 22.4 uA (width 2.00, x = 1.50).
* The pixel copies divide both by k. The servo's loop passes end A's
* amplifier alone, so the case with end B bright is the same loop.
let worst = 1000
let slowest = 0
let fastest = 1e9
let count = 0
let points = 0
let k = 4/3
let least = 0.116e-6/k
let largest = 22.4e-6/k
let steps = 8

let step = 0
while step le steps
  let target = least*(largest/least)^(step/steps)
  set target_text = "$&target"
  let step = step + 1
  let points = points + 1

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

  * Both ends within 5 mV of V_END and the hold released, or the point
  * is not counted.
  let settled = 0
  strcmp ran "$curplot" "const"
  if $ran ne 0
    let offset_a = abs(v(end_a) - v(vend))
    let offset_b = abs(v(end_b) - v(vend))
    let held = v(xservo.hold)
    let correction = 1e9*i(v.xservo.vtrim)
    set correction_text = "$&correction"
    set hold_text = "$&held"
    if offset_a lt 0.005 & offset_b lt 0.005 & held lt 0.3
      let settled = 1
    end
  end

  if settled = 1
    alter @v.xservo.vloopp[acmag] = 0.5
    alter @v.xservo.vloopn[acmag] = -0.5
    ac dec 20 0.1 1e8
    let loopgain = -(v(xservo.nint) - v(xservo.d1))/(v(xservo.ngate) - v(xservo.dref))
    let gain_db = db(loopgain)
    let phase_deg = 180/pi*cph(loopgain)
    source benches/phase_margin.ctl

    * crossover by interpolation in log frequency, for the time constant
    let last = length(gain_db) - 2
    let next = last + 1
    let g0 = gain_db[0,$&last]
    let g1 = gain_db[1,$&next]
    let f0 = real(frequency[0,$&last])
    let f1 = real(frequency[1,$&next])
    let falls = (g0 ge 0)*(g1 lt 0)
    let frac = g0/(g0 - g1 + (1 - falls))
    let fcross = vecmax(falls*f0*exp(frac*ln(f1/f0)))
    let loop_db = gain_db[0]
    alter @v.xservo.vloopp[acmag] = 0
    alter @v.xservo.vloopn[acmag] = 0
    if nfall gt 0
      let tau = 1e6/(2*pi*fcross)
      echo "I_A $target_text A: correction $correction_text nA, loop $&loop_db dB at 0.1 Hz, $&nfall crossing(s), last at $&fcross Hz (time constant $&tau us), margin $&margin deg"
      let count = count + 1
      if margin lt worst
        let worst = margin
      end
      if tau gt slowest
        let slowest = tau
      end
      if tau lt fastest
        let fastest = tau
      end
    else
      echo "I_A $target_text A: hold at $hold_text V, loop $&loop_db dB at 0.1 Hz, no 0 dB crossing"
    end
  else
    echo "I_A $target_text A: operating point not found or hold not released"
  end
  destroy all
end

if count = points
  echo "pm_deg = $&worst"
  echo "tau_min_us = $&fastest"
  echo "tau_max_us = $&slowest"
else
  echo "loop_servo: margin found at $&count of $&points points, no figure"
end
.endc
.end
