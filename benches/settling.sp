* settling.sp  4-pitch steps of a 0.5 uA width-1.00 spot, both directions
.include cells.spice
.include photodiode.spice
.include harness.spice

.param vdd=1.8 width=1.00

vsup  vsup  0 {vdd}
vlvl  level 0 0.5

* Six steps, each in 100 ns, 30 us apart: out from the edge of the inner
* pixels to the far edge and back. The steps at the edges leave the smaller
* end current near 30 nA, where the divider inputs are slowest. Then two
* 4-pitch steps that end just outside the inner pixels, 5.00 to 1.00 and
* 10.00 to 14.00, each after a step that sets it up.
vpos pos 0 pwl(0 1.50 5u 1.50 5.1u 5.50 35u 5.50 35.1u 9.50 65u 9.50
+ 65.1u 13.50 95u 13.50 95.1u 9.50 125u 9.50 125.1u 5.50 155u 5.50
+ 155.1u 1.50 185u 1.50 185.1u 5.00 215u 5.00 215.1u 1.00 245u 1.00
+ 245.1u 10.00 275u 10.00 275.1u 14.00 305u 14.00)

.control
set num_threads=1
save v(vout) v(vref) v(pos) i(v.xdut.xservo.vtrim)
tran 20n 305u

* an aborted or short transient gives no figure
strcmp aborted "$curplot" "const"
if $aborted = 0
  echo "settling: the transient did not run, no figure"
else
  let tend = vecmax(time)
  if tend lt 304.9e-6
    echo "settling: the transient stopped at $&tend s, no figure"
  else
    let xest = 16*v(vout)/v(vref) - 0.5
    let correction = 1e9*i(v.xdut.xservo.vtrim)
    let worst = 0
    let edge_worst = 0
    let excursion_worst = 0
    let unsettled = 0
    let number = 0*time
    let since = 0*time
    let deviation = 0*time
    let step = 0
    while step lt 10
      let start = 5e-6 + step*30e-6
      let stop = start + 30e-6
      let from = stop - 1e-6

      * final value over the last 1 us of the dwell, then the last sample
      * outside 0.04 pitch of it
      meas tran final avg xest from=$&from to=$&stop
      let outside = (abs(xest - final) gt 0.04)*(time gt start)*(time lt stop)
      let last = vecmax(time*outside)
      let settle = (last - start)*1e6
      echo "step $&step: final $&final pitch, settled after $&settle us"

      * offset servo's excursion, the largest change of its correction
      * current from the moment of the step, at 31 uV of end A's offset
      * per nA on slow_cold and 0.1354 pitch per mV
      meas tran correction_start find correction at=$&start
      let moved = abs(correction - correction_start)*(time gt start)*(time lt stop)
      let excursion_mv = 0.031*vecmax(moved)
      let excursion_pitch = 0.1354*excursion_mv
      echo "step $&step: servo excursion $&excursion_mv mV, $&excursion_pitch pitch"
      if last gt from
        let unsettled = unsettled + 1
      end

      * steps 6 and 8 only set up the edge steps 7 and 9
      if step lt 6
        if excursion_pitch gt excursion_worst
          let excursion_worst = excursion_pitch
        end
        if settle gt worst
          let worst = settle
        end
      end
      if step = 7 | step = 9
        if settle gt edge_worst
          let edge_worst = settle
        end
      end

      * step number, time since the step and x_est - final, for the plots
      let inside = (time gt start)*(time lt stop)*(step lt 6)
      let number = number + (step + 1)*inside
      let since = since + (time - start)*inside
      let deviation = deviation + (xest - final)*inside
      let step = step + 1
    end

    * a reading still outside in the last 1 us of a dwell has not settled
    if unsettled = 0
      echo "settle_us = $&worst"
      echo "edge_settle_us = $&edge_worst"
      echo "servo_excursion_pitch = $&excursion_worst"
    else
      echo "settling: $&unsettled step(s) did not settle within 30 us, no figure"
    end

    * step file for the plots: time, step (0 between steps), time since
    * the step, x_est - final, x
    set wr_singlescale
    wrdata settling_steps.txt number since deviation v(pos)
  end
end
.endc
.end
