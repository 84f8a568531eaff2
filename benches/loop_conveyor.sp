loop_conveyor  regulation loop gain of spot_conveyor, 1 fA to 10 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/conveyor.spice
.param vdd=1.8

* The loop closes inside the cell, so it is broken at the probe vloop
* between pd and the amplifier gate. Two copies of the cell run in one AC
* analysis: copy v is driven by vloop (voltage injection) and copy i by a
* current into pd (current injection). Middlebrook's combination of the two
* ratios gives the loop gain without loading error, which matters because
* pd is a high-impedance node at fA currents.

* ---------------------------------------------------------------------------
* Voltage-injection copy
* ---------------------------------------------------------------------------

vsupv   vddv0  0      {vdd}
rsupv   vddv0  vddv   1

* Stands in for spot_bias: 1 uA into one pfet unit gives vbp.
xbiasv  vbpv   vbpv   vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasv  vbpv   0      1u

xdutv   pdv    meanv  diffv  vbpv   vddv   0  spot_conveyor
iphv    pdv    0      1n
cpdv    pdv    0      0.5p

* subtractor diode on mean (16 units), rectifier diode on diff
xmv0    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv1    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv2    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv3    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv4    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv5    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv6    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv7    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv8    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv9    meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv10   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv11   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv12   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv13   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv14   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv15   meanv  meanv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrv     diffv  diffv  vddv   vddv sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Current-injection copy
* ---------------------------------------------------------------------------

vsupi   vddi0  0      {vdd}
rsupi   vddi0  vddi   1

xbiasi  vbpi   vbpi   vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasi  vbpi   0      1u

xduti   pdi    meani  diffi  vbpi   vddi   0  spot_conveyor
iphi    pdi    0      1n
cpdi    pdi    0      0.5p
iinj    0      pdi    dc 0 ac 1

xmi0    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi3    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi4    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi5    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi6    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi7    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi8    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi9    meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi10   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi11   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi12   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi13   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi14   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi15   meani  meani  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xri     diffi  diffi  vddi   vddi sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Sweep
* ---------------------------------------------------------------------------

.control
set num_threads=1
* The default gmin of 1 pS would swamp the fA points. The 10 POhm shunt
* on every node lets the cold fA points converge instead of falling back
* to a transient operating point; it adds 0.1 fA per volt.
option gmin=1e-17 rshunt=1e16
alter @v.xdutv.vloop[acmag] = 1

let worst = 1000
let count = 0
foreach iph 1e-15 2e-15 5e-15 1e-14 2e-14 5e-14 1e-13 2e-13 5e-13 1e-12 2e-12 5e-12 1e-11 2e-11 5e-11 1e-10 2e-10 5e-10 1e-9 2e-9 5e-9 1e-8 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6 1e-5
  alter iphv dc = $iph
  alter iphi dc = $iph
  op

  * Both copies are the same circuit, so a point where they disagree did
  * not converge and is not counted.
  set converged = 0
  if abs(v(pdv) - v(pdi)) < 1m
    set converged = 1
  end
  ac dec 20 1e-3 1e10

  * voltage and current ratios, then Middlebrook's loop gain
  let tv = -v(pdv)/v(xdutv.sense)
  let iy = -i(v.xduti.vloop)
  let ti = (1 - iy)/iy
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)

  * A failed meas leaves these flags, so the point is not counted.
  let fc = -1
  let phc = 1000
  meas ac fc when gain_db=0 fall=last
  meas ac phc find phase_deg at=fc
  if fc > 0
    if phc < 999 & $converged = 1
      let margin = 180 + phc
      echo "point $iph A: crossover $&fc Hz, margin $&margin deg"
      let count = count + 1
      if margin < worst
        let worst = margin
      end
    end
  end
  destroy all
end

if count = 31
  echo "pm_deg = $&worst"
else
  echo "loop_conveyor: crossover not found at every point"
end
.endc
.end
