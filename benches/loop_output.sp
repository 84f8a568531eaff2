* loop_output.sp  loop gain of op amps 2 and 3, I_p from 25 nA to 2.5 uA
.include ../circuits/bias.spice
.include ../circuits/divider.spice
.include ../circuits/opamp.spice
.include ../circuits/scale.spice
.include ../circuits/wake.spice

.param vdd=1.8
.param share=0.5

* Each output loop is broken between its divider drain (fb, fb2) and the
* op amp's inverting input, which is a gate. A voltage run and a current run
* at the same break are combined by Middlebrook's formula, so the loading
* of the gate side is accounted for at every frequency.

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

* line-end currents standing in for spot_end, 0.5 uA in all
ia      vdd      in_a     {0.5u*(1 - share)}
ib      vdd      in_b     {0.5u*share}

* ---------------------------------------------------------------------------
* Back end, wired as in spot_front
* ---------------------------------------------------------------------------

xbias   ibias    vbn      vbp      vend     vdd      vss      spot_bias
xdiv    in_a     in_b     fb       fb2      tail     vbp      vdd      vss      spot_divider
xamp1   mid      sum      tail     vbn      vdd      vss      spot_opamp cc=36 rz=40 wd=64 ld=2
xamp2   mid      inn2     vout     vbn      vdd      vss      spot_opamp
xamp3   mid      inn3     out2     vbn      vdd      vss      spot_opamp
xscale  vref     mid      fb       vout     fb2      out2     sum      tail     vss      spot_scale
xwake   mid      sum      tail     vbn      vdd      vss      spot_wake

cload   vout     vss      2p

* loop breaks
vbreak2 fb       inn2     dc 0 ac 0
ibreak2 0        inn2     dc 0 ac 0
vbreak3 fb2      inn3     dc 0 ac 0
ibreak3 0        inn3     dc 0 ac 0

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
.nodeset v(mid)=0.5 v(sum)=0.5 v(fb)=0.5 v(fb2)=0.5 v(tail)=0.52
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

* share of the input sum on in_b, so I_p is 2.5 uA times the share
let worst = 1000
let count = 0
let points = 0
let runs = 0
foreach level 0.01 0.02 0.04 0.1 0.2 0.4 0.7 0.99
  alterparam share = $level
  reset
  let nominal = 2.5e-6*$level
  op

  * Every op amp must hold its inverting input within 10 mV of mid, or the
  * point is not counted.
  let settled = 0
  strcmp ran "$curplot" "const"
  if $ran ne 0
    let error2 = abs(v(fb) - v(mid))
    let error3 = abs(v(fb2) - v(mid))
    let error1 = abs(v(sum) - v(mid))
    if error1 lt 0.01 & error2 lt 0.01 & error3 lt 0.01
      let settled = 1
    end
  end

  if settled = 1
    foreach side 2 3
      let points = points + 1

      * voltage run, then current run at the same break
      alter vbreak$side acmag = 1
      alter ibreak$side acmag = 0
      ac dec 20 1 1e9
      let tv = -(1 + v(inn$side))/v(inn$side)
      set voltage_plot = "$curplot"
      alter vbreak$side acmag = 0
      alter ibreak$side acmag = 1
      ac dec 20 1 1e9
      alter ibreak$side acmag = 0
      let tv = {$voltage_plot}.tv
      let ti = -i(vbreak$side)/(i(vbreak$side) + 1)
      let loopgain = (tv*ti - 1)/(tv + ti + 2)
      let gain_db = db(loopgain)
      let phase_deg = 180/pi*cph(loopgain)

      let ip = nominal
      let amplifier = $side
      if runs = 0
        set kept = $curplot
      else
        set kept = ( $kept $curplot )
      end
      let runs = runs + 1
    end
  else
    let points = points + 2
    echo "I_p $&nominal A: operating point not found"
  end
end

* Margins come last, because the routine leaves no circuit for reset to
* reload: ngspice loads a sourced file as a circuit of its own.
if runs gt 0
  foreach plot $kept
    setplot $plot
    source benches/phase_margin.ctl
    let dc_db = gain_db[0]
    if nfall gt 0
      echo "I_p $&ip A, op amp $&amplifier: $&dc_db dB at 1 Hz, $&nfall crossing(s), last near $&fc Hz, margin $&margin deg"
      let count = count + 1
      if margin lt worst
        let worst = margin
      end
    else
      echo "I_p $&ip A, op amp $&amplifier: no 0 dB crossing"
    end
  end
end

if count = points
  echo "pm_deg = $&worst"
else
  echo "loop_output: margin found at $&count of $&points points, no figure"
end
.endc
.end
