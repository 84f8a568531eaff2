* peak.sp  position sweep at 1 uA, reading error over the inner 12 pixels
.include cells.spice
.include photodiode.spice
.include harness.spice
.include staircase.spice

.param vdd=1.8 width=1.00

vsup  vsup  0 {vdd}
vlvl  level 0 1.0

.control
set num_threads=1
save v(vout) v(vref)

* Where Newton, gmin and source stepping all fail, the default 10 us of
* pseudo-transient leaves the offset servo (time constant up to 131 us)
* short of its state, and the first positions then read up to 0.01 pitch
* off. The fallback runs for 600 us instead.
optran 1 1 1 100n 600u 0
let points = 49
let dwell = 16e-6
let stop = points*dwell
tran 0.2u $&stop 0 0.5u

* an aborted or short transient gives no figure
strcmp aborted "$curplot" "const"
if $aborted = 0
  echo "peak: the transient did not run, no figure"
else
  let tend = vecmax(time)
  if tend lt stop - 1e-9
    echo "peak: the transient stopped at $&tend s, no figure"
  else

    * Each point is read 1 us before its dwell ends and again 3 us
    * earlier. A point that still moves by more than 0.003 pitch has not
    * settled, and the run then gives no figure.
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
    let error = reading - position
    let moving = vecmax(drift)
    print position reading error drift

    if moving lt 0.003
      let magnitude = abs(error)
      let centre = magnitude[2,46]
      let worst = vecmax(magnitude)
      let worst_centre = vecmax(centre)
      echo "error_pitch = $&worst"
      echo "centre_error_pitch = $&worst_centre"
    else
      echo "peak: a point moved $&moving pitch in its last 3 us, no figure"
    end

    * sweep file for the demo table: x, x_est
    set sweep = "$curplot"
    setplot new
    let position = {$sweep}.position
    let reading = {$sweep}.reading
    setscale position
    wrdata peak_sweep.txt reading
  end
end
.endc
.end
