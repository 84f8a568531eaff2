* peak.sp  position sweep at 1 uA, reading error over the inner 12 pixels
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include photodiode.spice
.include harness.spice

.param vdd=1.8 width=1.00

vsup  vsup  0 {vdd}
vpos  pos   0 1.5
vlvl  level 0 1.0

.control
set num_threads=1
save v(vout) v(vref) v(pos)
dc vpos 1.5 13.5 0.25

* x from 1.50 to 13.50 is 49 points, 2.00 to 13.00 are points 2 to 46
let xest  = 16*v(vout)/v(vref) - 0.5
let error = xest - v(pos)
print v(pos) xest error
wrdata peak_sweep.txt xest
if length(error) = 49
  let magnitude = abs(error)
  let centre = magnitude[2,46]
  let worst = vecmax(magnitude)
  let worst_centre = vecmax(centre)
  echo "error_pitch = $&worst"
  echo "centre_error_pitch = $&worst_centre"
else
  echo "peak: the sweep stopped short, no figure"
end
.endc
.end
