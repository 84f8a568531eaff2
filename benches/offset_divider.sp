* offset_divider.sp  divider ratio error as an equivalent loop offset, mid-array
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

* 0.455 uA into each input, the end currents of a width-0.50 spot at 1 uA
* and x = 7.50 with k = 4/3
iend_a  vdd      in_a     0.455u
iend_b  vdd      in_b     0.455u

xdiv    in_a     in_b     out_p    out_n    tail     vbp      vdd      vss      spot_divider

vout_p  out_p    vss      0.5
vout_n  out_n    vss      0.5

iunit   vdd      tail     2.5u
xtr     tail     tail     vss      vss  sky130_fd_pr__nfet_01v8  w=40  l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

* The log ratio error at equal inputs is turned into volts at the output
* gates by the output pair's own slope, taken from a second point with I_B
* 10% above I_A. A positive offset raises I_p.

.control
set num_threads=1

op
strcmp first "$curplot" "const"
if $first ne 0
  let error = ln(i(vout_p)/i(vout_n))
  let gates = v(in_b) - v(in_a)
  set equal_plot = "$curplot"

  alter iend_b dc = 0.5005u
  op
  strcmp second "$curplot" "$equal_plot"
  strcmp constant "$curplot" "const"
  if $second ne 0 & $constant ne 0
    let slope = (v(in_b) - v(in_a) - {$equal_plot}.gates)/(ln(i(vout_p)/i(vout_n)) - {$equal_plot}.error)
    let offset = {$equal_plot}.error*slope*1000
    let slope_mv = slope*1000
    echo "output slope $&slope_mv mV per e-fold"
    echo "offset_mv = $&offset"
  else
    echo "offset_divider: the second operating point failed, no figure"
  end
else
  echo "offset_divider: the operating point failed, no figure"
end
.endc
.end
