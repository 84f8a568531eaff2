* ---------------------------------------------------------------------------
* cells.spice  every cell of spot_front, for plain ngspice runs
* ---------------------------------------------------------------------------

.include ../circuits/conveyor.spice
.include ../circuits/subtractor.spice
.include ../circuits/rectifier.spice
.include ../circuits/line.spice
.include ../circuits/end.spice
.include ../circuits/servo.spice
.include ../circuits/divider.spice
.include ../circuits/opamp.spice
.include ../circuits/scale.spice
.include ../circuits/bias.spice
.include ../circuits/core.spice
.include ../circuits/front.spice
