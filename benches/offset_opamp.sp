* offset_opamp.sp  input offset of spot_opamp as a 0.5 V follower
.include ../circuits/bias.spice
.include ../circuits/opamp.spice

.param vdd=1.8

* The follower holds both inputs at V_REF/2, where op amps 1 to 3 work, and
* the output there too, so offset_mv is the input offset with the
* amplifier's finite gain adding under 0.05 mV.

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
* Follower
* ---------------------------------------------------------------------------

vinp    inp      vss      0.5
xamp    inp      out      out      vbn      vdd      vss      spot_opamp
cload   out      vss      2p

* op amp 1, with its own output stage and compensation
xamp1   inp      out1     out1     vbn      vdd      vss      spot_opamp cc=36 rz=40 wd=64 ld=2
cload1  out1     vss      2p

* wire loads
cw_vbn  vbn      vss      60f
cw_out  out      vss      30f
cw_out1 out1     vss      30f

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

.control
set num_threads=1
op

* An output more than 20 mV from its input means the loop is not closed.
strcmp ran "$curplot" "const"
if $ran ne 0
  let error = abs(v(out) - v(inp))
  let error1 = abs(v(out1) - v(inp))
  if error lt 0.02 & error1 lt 0.02
    let offset = 1000*(v(out) - v(inp))
    let offset1 = 1000*(v(out1) - v(inp))
    echo "offset_mv = $&offset"
    echo "offset1_mv = $&offset1"
  else
    echo "offset_opamp: the follower is not regulating, no figure"
  end
else
  echo "offset_opamp: the operating point failed, no figure"
end
.endc
.end
