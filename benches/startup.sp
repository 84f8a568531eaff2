* startup.sp  power-up with bias, reference and spot present
.include cells.spice
.include photodiode.spice
.include harness.spice

.param vdd=1.8 width=1.00

* vdd ramps from 0 in 10 us
vsup  vsup  0 pwl(0 0 10u {vdd})
vpos  pos   0 2.00
vlvl  level 0 1.0

.control
set num_threads=1
save v(vout) v(vref) v(xdut.xservo.held)
tran 20n 40u uic

* an aborted or short transient gives no figure
strcmp aborted "$curplot" "const"
if $aborted = 0
  echo "startup: the transient did not run, no figure"
else
  let tend = vecmax(time)
  if tend lt 39.9e-6
    echo "startup: the transient stopped at $&tend s, no figure"
  else

    * last time outside 0.15 pitch of x = 2.00
    let xest = 16*v(vout)/v(vref) - 0.5
    let outside = abs(xest - 2.00) gt 0.15
    let last = vecmax(time*outside)
    let start = last*1e6
    print start

    * The offset servo's hold must have released early enough that the
    * run sees the reading after the release.
    let holding = v(xdut.xservo.held) gt 0.9
    let release = 1e6*vecmax(time*holding)
    echo "servo hold released at $&release us"
    if release gt 30
      echo "startup: the servo's hold had not released by 30 us, no figure"
    else
      if last lt 35e-6
        echo "startup_us = $&start"
      else
        echo "startup: the reading had not settled 5 us before the end of the run, no figure"
      end
    end
  end
end
.endc
.end
