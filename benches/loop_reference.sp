* loop_reference.sp  unit-current loop gain over the input sums of every row
.include ../circuits/bias.spice
.include ../circuits/divider.spice
.include ../circuits/opamp.spice
.include ../circuits/scale.spice
.include ../circuits/wake.spice

.param vdd=1.8
.param total=1u share=0.5
.param opened=1e-3 held=1e12 guess=0.52
.param near=1e12 far=1e-3

* The loop is broken at op amp 1's output. In the first pass the divider's
* tail gate and the integrating capacitor of spot_scale are both on the far
* side, so the break opens every path from that output, including the local
* loop back to sum through the capacitor. The second pass leaves the
* capacitor on the op amp side and reads the outer loop alone. A voltage
* run and a current run at the same break are combined by Middlebrook's
* formula, so the loading of the far side is accounted for at every
* frequency. pm_deg is the least of both passes.

* ---------------------------------------------------------------------------
* Supplies and pins
* ---------------------------------------------------------------------------

vsup    vsup     0        {vdd}
rsup    vsup     vdd      1
rgnd    vss      0        1

vrefsrc vrefsrc  0        1.0
rref    vrefsrc  vref     1k

ibias   vsup     ibias    5u
ribias  vsup     ibias    10meg

* line-end currents standing in for spot_end
ia      vdd      in_a     {total*(1 - share)}
ib      vdd      in_b     {total*share}

* ---------------------------------------------------------------------------
* Back end, wired as in spot_front
* ---------------------------------------------------------------------------

xbias   ibias    vbn      vbp      vend     vdd      vss      spot_bias
xdiv    in_a     in_b     fb       fb2      tail     vbp      vdd      vss      spot_divider
xamp1   mid      sum      drive    vbn      vdd      vss      spot_opamp cc=36 rz=40 wd=64 ld=2
xamp2   mid      fb       vout     vbn      vdd      vss      spot_opamp
xamp3   mid      fb2      out2     vbn      vdd      vss      spot_opamp
xscale  vref     mid      fb       vout     fb2      out2     sum      ci       vss      spot_scale
* the power-up reset lies across the integrating capacitor, on its side
xwake   mid      sum      ci       vbn      vdd      vss      spot_wake

cload   vout     vss      2p

* loop break
vbreak  drive    broken   dc 0 ac 0
ibreak  0        broken   dc 0 ac 0
ropen   broken   tail     {opened}
rnear   drive    ci       {near}
rfar    tail     ci       {far}

* tail replica, about 2.5 uA into the tail device's size
* Before each point the loop is opened and the tail gate held on this
* replica, so that the closed-loop solve starts from the tail voltage of
* the corner at hand.
xtp0    replica  vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xtp1    replica  vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  w=2   l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
xtp2    replica  vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1   l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58
xtr     replica  replica  vss      vss  sky130_fd_pr__nfet_01v8  w=40  l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58
rhold   tail     replica  {held}

* wire loads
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
cw_vout vout     vss      30f

* Newton fails from zero at the lopsided points, so the loop nodes start
* at their expected values. A fixed tail guess of 0.52 V was 70 mV low on
* slow_cold, where every point at share 0.1 fell through gmin and source
* stepping to the transient fallback.
.nodeset v(mid)=0.5 v(sum)=0.5 v(fb)=0.5 v(fb2)=0.5 v(drive)={guess}
.nodeset v(vout)={share} v(out2)={1 - share}

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------

.control
set num_threads=1

* Input sums at k = 1, from the photodiode bench's spot over the inner 12
* pixels: the least of any row is 0.886 uA (0.5 uA, width 1.00,
* x = 7.00), the largest at 10 uA is 25.9 uA (width 2.00, x = 1.50). The
* pixel copies divide both by k.
let k = 4/3
let least = 0.886e-6/k
let largest = 25.9e-6/k
let steps = 6

let worst = 1000
let worst_whole = 1000
let worst_outer = 1000
let count = 0
let points = 0
let runs = 0
foreach place 1 0
  if $place = 1
    alterparam near = 1e12
    alterparam far = 1e-3
  else
    alterparam near = 1e-3
    alterparam far = 1e12
  end

  foreach level 0.5 0.1
    let step = 0
    while step le steps
      let input = least*(largest/least)^(step/steps)
      let step = step + 1
      let points = points + 1
      alterparam share = $level
      alterparam total = $&input

      * tail held on the replica, loop open
      alterparam opened = 1e12
      alterparam held = 1e-3
      reset
      setplot const
      op
      strcmp held_ran "$curplot" "const"
      set held_plot = "$curplot"
      if $held_ran ne 0
        let start = v(tail)
      else
        let start = 0.52
      end

      * loop closed from there
      alterparam guess = $&start
      alterparam opened = 1e-3
      alterparam held = 1e12
      reset
      setplot const
      op

      * Every op amp must hold its inverting input within 10 mV of mid, or
      * the point is not counted. A failed op leaves const or the held
      * solution as the current plot.
      let settled = 0
      strcmp ran "$curplot" "const"
      strcmp again "$curplot" "$held_plot"
      if $ran ne 0 & $again ne 0
        let error1 = abs(v(sum) - v(mid))
        let error2 = abs(v(fb) - v(mid))
        let error3 = abs(v(fb2) - v(mid))
        if error1 lt 0.01 & error2 lt 0.01 & error3 lt 0.01
          let settled = 1
        end
      end

      if settled = 1

        * voltage run, then current run at the same break
        alter vbreak acmag = 1
        alter ibreak acmag = 0
        ac dec 20 0.1 1e9
        let tv = -(1 + v(broken))/v(broken)
        set voltage_plot = "$curplot"
        alter vbreak acmag = 0
        alter ibreak acmag = 1
        ac dec 20 0.1 1e9
        alter ibreak acmag = 0
        let tv = {$voltage_plot}.tv
        let ti = -i(vbreak)/(i(vbreak) + 1)
        let loopgain = (tv*ti - 1)/(tv + ti + 2)
        let gain_db = db(loopgain)
        let phase_deg = 180/pi*cph(loopgain)

        let sum_a = input
        let share_b = $level
        let whole = $place
        if runs = 0
          set kept = $curplot
        else
          set kept = ( $kept $curplot )
        end
        let runs = runs + 1
      else
        echo "sum $&input A, share $level, whole loop $place: operating point not found"
      end
    end
  end
end

* Margins come last, because the routine leaves no circuit for reset to
* reload: ngspice loads a sourced file as a circuit of its own.
if runs gt 0
  foreach plot $kept
    setplot $plot
    source benches/phase_margin.ctl
    if nfall gt 0
      echo "sum $&sum_a A, share $&share_b, whole loop $&whole: $&nfall crossing(s), last near $&fc Hz, margin $&margin deg"
      let count = count + 1
      if margin lt worst
        let worst = margin
      end
      if whole = 1 & margin lt worst_whole
        let worst_whole = margin
      end
      if whole = 0 & margin lt worst_outer
        let worst_outer = margin
      end
    else
      echo "sum $&sum_a A, share $&share_b, whole loop $&whole: no 0 dB crossing"
    end
  end
end

* whole loop and outer loop alone, then the least of both
if count = points
  echo "pm_whole_deg = $&worst_whole"
  echo "pm_outer_deg = $&worst_outer"
  echo "pm_deg = $&worst"
else
  echo "loop_reference: margin found at $&count of $&points points, no figure"
end
.endc
.end
