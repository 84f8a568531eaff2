* offset_opamp.sp  input offset of one spot_opamp as a 0.5 V follower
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

* wire loads
cw_vbn  vbn      vss      60f
cw_out  out      vss      30f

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
  if error lt 0.02
    let offset = 1000*(v(out) - v(inp))
    echo "offset_mv = $&offset"
  else
    echo "offset_opamp: the follower is not regulating, no figure"
  end
else
  echo "offset_opamp: the operating point failed, no figure"
end
.endc
.end
