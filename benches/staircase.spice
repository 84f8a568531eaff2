* ---------------------------------------------------------------------------
* staircase.spice  spot position staircase for static sweeps
* ---------------------------------------------------------------------------

* x steps from 1.50 to 13.50 in 0.25 pitch, holding each position for one
* dwell after a 0.2 us ramp. Under the HSPICE compatibility mode that
* signoff sets, ngspice starts every point of a dc sweep from a cold
* operating point, which costs about 5 s a point with gmin stepping on the
* whole front end. A transient follows the last solution instead, and the
* reading 1 us before the end of each dwell equals the dc point to about
* 1e-4 pitch at typical.
.param first=1.5 pitch_step=0.25 points=49 dwell=16u ramp=0.2u

bpos pos 0 v = {first} + {pitch_step}*max(0, min(floor(time/{dwell}), {points} - 1) - 1
+ + min(1, (time - min(floor(time/{dwell}), {points} - 1)*{dwell})/{ramp}))
