* shift.sp  reading against light level, 0.5 to 10 uA at width 1.00
.include cells.spice
.include photodiode.spice
.include harness.spice
.include staircase.spice

.param vdd=1.8 width=1.00

vsup  vsup  0 {vdd}
vlvl  level 0 0.5

.control
set num_threads=1
save v(vout) v(vref)
let points = 49
let dwell = 16e-6
let stop = points*dwell
let levels = 0
let unsettled = 0

* one staircase a level, read as in the peak bench
foreach level 0.5 1 2 5 10
  alter vlvl dc = $level
  tran 0.2u $&stop 0 0.5u
  strcmp aborted "$curplot" "const"
  if $aborted ne 0
    let tend = vecmax(time)
    if tend gt stop - 1e-9
      let xest = 16*v(vout)/v(vref) - 0.5
      let reading = vector(points)
      let k = 0
      while k lt points
        let late = (k + 1)*dwell - 1e-6
        let early = late - 3e-6
        meas tran before find xest at=$&early
        meas tran after find xest at=$&late
        let reading[k] = after
        if abs(after - before) gt 0.003
          let unsettled = unsettled + 1
        end
        let k = k + 1
      end
      print reading
      if levels = 0
        set sweeps = $curplot
      else
        set sweeps = ( $sweeps $curplot )
      end
      let levels = levels + 1
    end
  end
end

* 'gt' and 'lt', because '>' redirects in a control block
if levels = 5 & unsettled = 0
  set first = $sweeps[1]
  let high = {$first}.reading
  let low = {$first}.reading
  foreach sweep $sweeps
    let high = high + ({$sweep}.reading - high)*({$sweep}.reading gt high)
    let low = low + ({$sweep}.reading - low)*({$sweep}.reading lt low)
  end
  let spread = high - low
  let worst = vecmax(spread)
  echo "shift_pitch = $&worst"
else
  echo "shift: $&levels of 5 staircases ran, $&unsettled point(s) unsettled, no figure"
end

* sweep file for the plots: x, then x_est at 0.5, 1, 2, 5 and 10 uA
if levels = 5
  setplot new
  let position = 1.5 + 0.25*vector(points)
  setscale position
  let column = 1
  foreach sweep $sweeps
    let reading$&column = {$sweep}.reading
    let column = column + 1
  end
  set wr_singlescale
  wrdata shift_sweep.txt reading1 reading2 reading3 reading4 reading5
end
.endc
.end
