* settling.sp  4-pitch steps of a 0.5 uA width-1.00 spot, both directions
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include photodiode.spice
.include harness.spice

.param vdd=1.8 width=1.00

vsup  vsup  0 {vdd}
vlvl  level 0 0.5

* 5.50 to 9.50 at 5 us and back at 25 us, each in 100 ns
vpos pos 0 pwl(0 5.50 5u 5.50 5.1u 9.50 25u 9.50 25.1u 5.50 45u 5.50)

.control
set num_threads=1
save v(vout) v(vref) v(pos)
tran 10n 45u

* an aborted or short transient gives no figure
strcmp aborted "$curplot" "const"
if $aborted = 0
  echo "settling: the transient did not run, no figure"
else
  let tend = vecmax(time)
  if tend lt 44.9e-6
    echo "settling: the transient stopped at $&tend s, no figure"
  else

    * final value: mean of the last 1 us of each dwell
    let xest = 16*v(vout)/v(vref) - 0.5
    meas tran final_up avg xest from=24u to=25u
    meas tran final_down avg xest from=44u to=45u

    * last sample outside 0.04 pitch of the final value, from each step's start
    let outside_up = (abs(xest - final_up) gt 0.04)*(time gt 5e-6)*(time lt 25e-6)
    let outside_down = (abs(xest - final_down) gt 0.04)*(time gt 25e-6)*(time lt 45e-6)
    let last_up = vecmax(time*outside_up)
    let last_down = vecmax(time*outside_down)
    let settle_up = (last_up - 5e-6)*1e6
    let settle_down = (last_down - 25e-6)*1e6
    print final_up final_down settle_up settle_down

    * a reading still outside at the end of a dwell has not settled
    if last_up lt 24e-6 & last_down lt 44e-6
      let worst = settle_up
      if settle_down gt settle_up
        let worst = settle_down
      end
      echo "settle_us = $&worst"
    else
      echo "settling: a step did not settle within its dwell, no figure"
    end
  end
end
.endc
.end
