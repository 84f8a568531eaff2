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

* The spot sits at one position a run, over the inner twelve pixels: the
* reading's recovery after the ramp depends on where the spot is. The
* figure is the slowest of them, and any run that gives no time voids it.
set worst = 0
set failed = 0
foreach x 1.50 2.00 7.30 12.00 13.50
  alter vpos dc = $x
  tran 20n 40u uic

  * an aborted or short transient gives no figure
  strcmp aborted "$curplot" "const"
  if $aborted = 0
    echo "startup: the transient at x $x did not run, no figure"
    set failed = 1
  else
    let tend = vecmax(time)
    if tend lt 39.9e-6
      echo "startup: the transient at x $x stopped at $&tend s, no figure"
      set failed = 1
    else

      * last time outside 0.15 pitch of the spot position
      let xest = 16*v(vout)/v(vref) - 0.5
      let outside = abs(xest - $x) gt 0.15
      let last = vecmax(time*outside)
      let start = last*1e6

      * The offset servo's hold must have released early enough that the
      * run sees the reading after the release.
      let holding = v(xdut.xservo.held) gt 0.9
      let release = 1e6*vecmax(time*holding)
      echo "startup at x $x: servo hold released at $&release us, reading within 0.15 pitch from $&start us"
      if release gt 30
        echo "startup: the servo's hold had not released by 30 us at x $x, no figure"
        set failed = 1
      else
        if last ge 35e-6
          echo "startup: the reading at x $x had not settled 5 us before the end of the run, no figure"
          set failed = 1
        else
          set this = "$&start"
          if $this gt $worst
            set worst = "$this"
          end
        end
      end
    end
    destroy $curplot
  end
end

if $failed = 0
  echo "startup_us = $worst"
end
.endc
.end
