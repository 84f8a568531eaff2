* shift.sp  reading against light level, 0.5 to 10 uA at width 1.00
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include photodiode.spice
.include harness.spice

.param vdd=1.8 width=1.00

vsup  vsup  0 {vdd}
vpos  pos   0 1.5
vlvl  level 0 0.5

.control
set num_threads=1
save v(vout) v(vref) v(pos)

* one sweep a level, plots dc1 to dc5
foreach level 0.5 1 2 5 10
  alter vlvl dc = $level
  dc vpos 1.5 13.5 0.25
  let xest = 16*v(vout)/v(vref) - 0.5
  print v(pos) xest
end

* 'gt' and 'lt', because '>' redirects in a control block
if length(dc1.xest) = 49 & length(dc2.xest) = 49 & length(dc3.xest) = 49 & length(dc4.xest) = 49 & length(dc5.xest) = 49
  let high = dc1.xest
  let low = dc1.xest
  let high = high + (dc2.xest - high)*(dc2.xest gt high)
  let low = low + (dc2.xest - low)*(dc2.xest lt low)
  let high = high + (dc3.xest - high)*(dc3.xest gt high)
  let low = low + (dc3.xest - low)*(dc3.xest lt low)
  let high = high + (dc4.xest - high)*(dc4.xest gt high)
  let low = low + (dc4.xest - low)*(dc4.xest lt low)
  let high = high + (dc5.xest - high)*(dc5.xest gt high)
  let low = low + (dc5.xest - low)*(dc5.xest lt low)
  let spread = high - low
  let worst = vecmax(spread)
  echo "shift_pitch = $&worst"
else
  echo "shift: a sweep stopped short, no figure"
end
.endc
.end
