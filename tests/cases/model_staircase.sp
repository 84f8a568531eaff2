* model_staircase.sp  behavioural model in the position staircase at 1 uA
.include ../../tests/cases/ideal_parameters.spice
.include ../../model/spot_front.spice
.include ../../benches/photodiode.spice
.include ../../benches/harness.spice
.include ../../benches/staircase.spice

* The model settles within 1.1 us at the extremes of width 0.30, so a 10 us
* dwell replaces the transistors' 16 us.
.param width=1.00 dwell=10u

vsup  vsup  0 1.8
vlvl  level 0 1.0

.control
pre_osdi ../../build/model/spot_front.osdi
set num_threads=1
save v(vout) v(vref)
let points = 49
let dwell = 10e-6
let stop = points*dwell
tran 0.1u $&stop 0 0.5u

* an aborted or short transient writes no sweep file
strcmp aborted "$curplot" "const"
if $aborted = 0
  echo "model_staircase: the transient did not run"
else
  let tend = vecmax(time)
  if tend lt stop - 1e-9
    echo "model_staircase: the transient stopped at $&tend s"
  else

    * each point read 1 us before its dwell ends and again 3 us earlier
    let xest = 16*v(vout)/v(vref) - 0.5
    let position = vector(points)
    let reading = vector(points)
    let drift = vector(points)
    let k = 0
    while k lt points
      let late = (k + 1)*dwell - 1e-6
      let early = late - 3e-6
      meas tran before find xest at=$&early
      meas tran after find xest at=$&late
      let position[k] = 1.5 + 0.25*k
      let reading[k] = after
      let drift[k] = abs(after - before)
      let k = k + 1
    end
    let moving = vecmax(drift)
    echo "drift_pitch = $&moving"

    if moving lt 0.003
      set sweep = "$curplot"
      setplot new
      let position = {$sweep}.position
      let reading = {$sweep}.reading
      setscale position
      wrdata model_sweep.txt reading
    else
      echo "model_staircase: a point moved $&moving pitch in its last 3 us"
    end
  end
end
.endc
.end
