* powerup.sp  power-up to the final reading with the offset servo trimming
.include cells.spice
.include photodiode.spice
.include harness.spice

.param vdd=1.8 width=1.00

* vdd ramps from 0 in 10 us, as in the start-up bench. The run lasts about
* five of the servo's time constants at typical after the hold is released.
vsup  vsup  0 pwl(0 0 10u {vdd})
vpos  pos   0 2.00
vlvl  level 0 1.0

.control
set num_threads=1
save v(vout) v(vref) i(v.xdut.xservo.vtrim) v(xdut.xservo.held)
tran 20n 420u uic

* an aborted or short transient gives no figure
strcmp aborted "$curplot" "const"
if $aborted = 0
  echo "powerup: the transient did not run, no figure"
else
  let tend = vecmax(time)
  if tend lt 419.9e-6
    echo "powerup: the transient stopped at $&tend s, no figure"
  else
    let xest = 16*v(vout)/v(vref) - 0.5
    let correction = 1e9*i(v.xdut.xservo.vtrim)

    * final reading over the last 10 us, then the last sample outside
    * 0.25 and 0.04 pitch of it
    meas tran final avg xest from=410u to=420u
    meas tran correction_final avg correction from=410u to=420u
    let outside_coarse = abs(xest - final) gt 0.25
    let outside_fine = abs(xest - final) gt 0.04
    let coarse = 1e6*vecmax(time*outside_coarse)
    let fine = 1e6*vecmax(time*outside_fine)

    * release of the hold, the first sample after the switches open
    let holding = v(xdut.xservo.held) gt 0.9
    let release = 1e6*vecmax(time*holding)
    echo "final reading $&final pitch, correction $&correction_final nA, hold released at $&release us"
    if fine lt 410
      echo "within_025_us = $&coarse"
      echo "within_004_us = $&fine"
    else
      echo "powerup: the reading had not settled within 0.04 pitch 10 us before the end of the run, no figure"
    end
  end
end
.endc
.end
