* model_step.sp  behavioural model, output lag after a step of the spot
.include ../../tests/cases/ideal_parameters.spice
.include ../../model/spot_front.spice
.include ../../benches/photodiode.spice
.include ../../benches/harness.spice

.param width=1.00 light=1.0

vsup  vsup  0 1.8
vlvl  level 0 {light}
vpos  pos   0 pwl(0 7.5 1u 7.5 1.001u 3.0)

.control
pre_osdi ../../build/model/spot_front.osdi
set num_threads=1
let stop = 12e-6
let tick = 2e-9
tran $&tick $&stop 0 $&tick

* 10% and 90% of the way from the value before the step to the last
meas tran start find v(vout) at=0.99e-6
meas tran last find v(vout) at=$&stop
let low = start + 0.1*(last - start)
let high = start + 0.9*(last - start)
meas tran time_low when v(vout)=$&low cross=1
meas tran time_high when v(vout)=$&high cross=1
let span = time_high - time_low
echo "lag_10_90 = $&span"
.endc
.end
