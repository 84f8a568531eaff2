* model_sweep.sp  behavioural model, dc sweep of the spot position
.include ../../tests/cases/ideal_parameters.spice
.include ../../model/spot_front.spice
.include ../../benches/photodiode.spice
.include ../../benches/harness.spice

* Warm-started dc steps of 0.25 pitch stop up to 0.4 mV short on V(vout)
* at the default reltol, so the sweep is solved to 1e-6.
.options reltol=1e-6

.param width=1.00

vsup  vsup  0 1.8
vlvl  level 0 1.0
vpos  pos   0 1.5

.control
pre_osdi ../../build/model/spot_front.osdi
set num_threads=1
dc vpos 1.5 13.5 0.25
let xest = 16*v(vout)/v(vref) - 0.5
wrdata model_sweep.txt xest
.endc
.end
