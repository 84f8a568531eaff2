* ratio_divider.sp  divider output ratio against input ratio over the input sum
.include ../circuits/bias.spice
.include ../circuits/divider.spice

.param vdd=1.8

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
* Divider
* ---------------------------------------------------------------------------

* end currents, as the end devices' drains deliver them
iend_a  vdd      in_a     0.1u
iend_b  vdd      in_b     0.1u

xdiv    in_a     in_b     out_p    out_n    tail     vbp      vdd      vss      spot_divider

* output drains held where op amps 2 and 3 hold them
vout_p  out_p    vss      0.5
vout_n  out_n    vss      0.5

* Tail gate from a diode replica fed with I_u = 2.5 uA. Op amp 1 sets the
* tail in the circuit, and the ratio read here does not depend on its value.
iunit   vdd      tail     2.5u
xtr     tail     tail     vss      vss  sky130_fd_pr__nfet_01v8  w=40  l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------

* The error is read as pitches of position, 16 times the error of the
* output fraction I_p/(I_p + I_n) against the input fraction I_B/(I_A +
* I_B), at x = 2.00, 7.50 and 13.00. The gain is that of the log ratio at
* x = 2.00.

.control
set num_threads=1

let worst = 0
let count = 0
let points = 0
foreach total 0.1e-6 0.2e-6 0.3e-6 0.5e-6 1e-6 2e-6 4e-6 8e-6 14e-6
  set line = "sum $total A:"
  foreach position 2.00 7.50 13.00
    let points = points + 1
    let fraction = ($position + 0.5)/16
    let ib = $total*fraction
    let ia = $total - ib
    alter iend_a dc = $&ia
    alter iend_b dc = $&ib
    op
    strcmp ran "$curplot" "const"
    if $ran ne 0
      let ip = -i(vout_p)
      let in = -i(vout_n)
      let error = 16*(ip/(ip + in) - fraction)
      set line = "$line x $position error $&error"
      if $position = 2.00
        let gain = ln(ip/in)/ln(ib/ia)
        set line = "$line gain $&gain"
      end
      if abs(error) gt worst
        let worst = abs(error)
      end
      let count = count + 1
    else
      set line = "$line x $position no operating point"
    end
    destroy all
  end
  echo "$line"
end

if count = points
  echo "error_pitch = $&worst"
else
  echo "ratio_divider: $&count of $&points points solved, no figure"
end
.endc
.end
