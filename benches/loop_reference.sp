* loop_reference.sp  unit-current loop gain, input sum from 0.1 to 7 uA
.include ../circuits/bias.spice
.include ../circuits/divider.spice
.include ../circuits/opamp.spice
.include ../circuits/scale.spice

.param vdd=1.8
.param total=1u share=0.5

* The loop is broken between op amp 1's output and the divider's tail gate,
* with the integrating capacitor of spot_scale left on the op amp side. A
* voltage run and a current run at the same break are combined by
* Middlebrook's formula, so the loading of the gate side is accounted for at
* every frequency.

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
xamp1   mid      sum      drive    vbn      vdd      vss      spot_opamp
xamp2   mid      fb       vout     vbn      vdd      vss      spot_opamp
xamp3   mid      fb2      out2     vbn      vdd      vss      spot_opamp
xscale  vref     mid      fb       vout     fb2      out2     sum      drive    vss      spot_scale

cload   vout     vss      2p

* loop break
vbreak  drive    tail     dc 0 ac 0
ibreak  0        tail     dc 0 ac 0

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
* at their expected values.
.nodeset v(mid)=0.5 v(sum)=0.5 v(fb)=0.5 v(fb2)=0.5 v(drive)=0.52
.nodeset v(vout)={share} v(out2)={1 - share}

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------

.control
set num_threads=1

* Newton and gmin stepping fail at some lopsided points on the slow corner,
* and the default 10 us of pseudo-transient stops before op amp 1 has
* settled on its 20 pF, so the fallback runs for 200 us.
optran 1 1 1 100n 200u 0

let worst = 1000
let count = 0
let points = 0
let runs = 0
foreach level 0.5 0.1
  foreach input 0.1e-6 0.2e-6 0.5e-6 1e-6 2e-6 3e-6 5e-6 7e-6
    let points = points + 1
    alterparam share = $level
    alterparam total = $input
    reset
    op

    * Every op amp must hold its inverting input within 10 mV of mid, or
    * the point is not counted.
    let settled = 0
    strcmp ran "$curplot" "const"
    if $ran ne 0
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
      let tv = -(1 + v(tail))/v(tail)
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

      let sum_a = $input
      let share_b = $level
      if runs = 0
        set kept = $curplot
      else
        set kept = ( $kept $curplot )
      end
      let runs = runs + 1
    else
      echo "sum $input A, share $level: operating point not found"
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
      echo "sum $&sum_a A, share $&share_b: $&nfall crossing(s), last near $&fc Hz, margin $&margin deg"
      let count = count + 1
      if margin lt worst
        let worst = margin
      end
    else
      echo "sum $&sum_a A, share $&share_b: no 0 dB crossing"
    end
  end
end

if count = points
  echo "pm_deg = $&worst"
else
  echo "loop_reference: margin found at $&count of $&points points, no figure"
end
.endc
.end
