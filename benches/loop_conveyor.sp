* loop_conveyor.sp  regulation loop gain of spot_conveyor, 1 fA to 10 uA
.include ../circuits/conveyor.spice

.param vdd=1.8

* The loop is broken at the cell's probe vloop, between pd and the
* amplifier gate. Copy v takes a voltage through vloop and copy i a current
* into pd, and Middlebrook's combination of the two gives the loop gain
* without a loading error.

* ---------------------------------------------------------------------------
* Voltage-injection copy
* ---------------------------------------------------------------------------

vsupv   vddv0  0      {vdd}
rsupv   vddv0  vddv   1

* bias stand-in, 1 uA into one unit
xbiasv  vbpv   vbpv   vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasv  vbpv   0      1u

xdutv   cellv  meanv  diffv  vbpv   vddv   0  spot_conveyor

* photodiode
vprobev cellv  pdv    0
iphv    pdv    0      1n
vdarkv  pdv    darkv  0
bdarkv  darkv  0      i = 1e-9*pow(2, (temper - 105)/8)
cpdv    pdv    0      0.5p

* mean diode, 16 units
xmv0    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv1    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv2    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv3    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv4    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv5    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv6    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv7    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv8    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv9    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv10   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv11   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv12   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv13   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv14   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmv15   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rectifier diode and subtractor unit on diff
xrv     diffv  diffv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv     diffv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Current-injection copy
* ---------------------------------------------------------------------------

vsupi   vddi0  0      {vdd}
rsupi   vddi0  vddi   1

xbiasi  vbpi   vbpi   vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasi  vbpi   0      1u

xduti   celli  meani  diffi  vbpi   vddi   0  spot_conveyor

vprobei celli  pdi    0
iphi    pdi    0      1n
vdarki  pdi    darki  0
bdarki  darki  0      i = 1e-9*pow(2, (temper - 105)/8)
cpdi    pdi    0      0.5p
iinj    0      pdi    dc 0 ac 1

xmi0    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi3    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi4    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi5    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi6    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi7    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi8    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi9    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi10   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi11   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi12   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi13   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi14   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi15   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

xri     diffi  diffi  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsi     diffi  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------

.control
set num_threads=1

* The default gmin of 1 pS would swamp the fA points, so it is lowered.
* The 10 POhm shunt on every node helps the cold fA points converge and
* adds 0.1 fA per volt.
option gmin=1e-17 rshunt=1e16
alter @v.xdutv.vloop[acmag] = 1

let worst = 1000
let count = 0
let points = 0
foreach light 1e-15 2e-15 5e-15 1e-14 2e-14 5e-14 1e-13 2e-13 5e-13 1e-12 2e-12 5e-12 1e-11 2e-11 5e-11 1e-10 2e-10 5e-10 1e-9 2e-9 5e-9 1e-8 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6 1e-5
  let points = points + 1
  alter iphv dc = $light
  alter iphi dc = $light
  op

  * A failed operating point falls back to a transient one, which leaves
  * pd charging at the fA points. Each copy must deliver its photodiode
  * current to 2%, or the point is not counted.
  let settled = 0
  strcmp ran "$curplot" "const"
  if $ran ne 0
    let ipdv = $light + i(vdarkv)
    let ipdi = $light + i(vdarki)
    let errv = abs(i(vprobev) - ipdv)/ipdv
    let erri = abs(i(vprobei) - ipdi)/ipdi
    if errv lt 0.02 & erri lt 0.02
      let settled = 1
    end
  end

  if settled = 1
    let nfall = 0
    ac dec 20 1e-3 1e10

    * voltage and current ratios, then the loop gain
    let tv = -v(pdv)/v(xdutv.sense)
    let iy = -i(v.xduti.vloop)
    let ti = (1 - iy)/iy
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(loopgain)
    let phase_deg = 180/pi*cph(loopgain)

    source benches/phase_margin.ctl
    if nfall gt 0
      echo "point $light A: $&nfall crossing(s), last near $&fc Hz, margin $&margin deg"
      let count = count + 1
      if margin lt worst
        let worst = margin
      end
    else
      echo "point $light A: no 0 dB crossing"
    end
  else
    echo "point $light A: operating point not found"
  end
  destroy all
end

if count = points
  echo "pm_deg = $&worst"
else
  echo "loop_conveyor: margin found at $&count of $&points points, no figure"
end
.endc
.end
