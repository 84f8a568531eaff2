* ideal_algorithm.sp  core with ideal pixel copies, bench photodiodes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/subtractor.spice
.include ../circuits/rectifier.spice
.include ../circuits/line.spice
.include ../circuits/core.spice
.include ../benches/photodiode.spice

.param width=1.00

* The pixel copies are ideal current-controlled sources so that the
* reading shows the algorithm and the bench photodiode alone.
vdd vdd 0 1.8
vpos pos 0 1.5
vlvl level 0 1.0
venda end_a 0 0.8
vendb end_b 0 0.8

xpd0  pd0  pos level 0 spot_photodiode index=0 sigma={width}
xpd1  pd1  pos level 0 spot_photodiode index=1 sigma={width}
xpd2  pd2  pos level 0 spot_photodiode index=2 sigma={width}
xpd3  pd3  pos level 0 spot_photodiode index=3 sigma={width}
xpd4  pd4  pos level 0 spot_photodiode index=4 sigma={width}
xpd5  pd5  pos level 0 spot_photodiode index=5 sigma={width}
xpd6  pd6  pos level 0 spot_photodiode index=6 sigma={width}
xpd7  pd7  pos level 0 spot_photodiode index=7 sigma={width}
xpd8  pd8  pos level 0 spot_photodiode index=8 sigma={width}
xpd9  pd9  pos level 0 spot_photodiode index=9 sigma={width}
xpd10 pd10 pos level 0 spot_photodiode index=10 sigma={width}
xpd11 pd11 pos level 0 spot_photodiode index=11 sigma={width}
xpd12 pd12 pos level 0 spot_photodiode index=12 sigma={width}
xpd13 pd13 pos level 0 spot_photodiode index=13 sigma={width}
xpd14 pd14 pos level 0 spot_photodiode index=14 sigma={width}
xpd15 pd15 pos level 0 spot_photodiode index=15 sigma={width}

vpd0  pd0 0 0.5
vpd1  pd1 0 0.5
vpd2  pd2 0 0.5
vpd3  pd3 0 0.5
vpd4  pd4 0 0.5
vpd5  pd5 0 0.5
vpd6  pd6 0 0.5
vpd7  pd7 0 0.5
vpd8  pd8 0 0.5
vpd9  pd9 0 0.5
vpd10 pd10 0 0.5
vpd11 pd11 0 0.5
vpd12 pd12 0 0.5
vpd13 pd13 0 0.5
vpd14 pd14 0 0.5
vpd15 pd15 0 0.5

fmean0  mean    0 vpd0 -0.25
fdiff0  diff0  0 vpd0 -0.25
fmean1  mean    0 vpd1 -0.25
fdiff1  diff1  0 vpd1 -0.25
fmean2  mean    0 vpd2 -0.25
fdiff2  diff2  0 vpd2 -0.25
fmean3  mean    0 vpd3 -0.25
fdiff3  diff3  0 vpd3 -0.25
fmean4  mean    0 vpd4 -0.25
fdiff4  diff4  0 vpd4 -0.25
fmean5  mean    0 vpd5 -0.25
fdiff5  diff5  0 vpd5 -0.25
fmean6  mean    0 vpd6 -0.25
fdiff6  diff6  0 vpd6 -0.25
fmean7  mean    0 vpd7 -0.25
fdiff7  diff7  0 vpd7 -0.25
fmean8  mean    0 vpd8 -0.25
fdiff8  diff8  0 vpd8 -0.25
fmean9  mean    0 vpd9 -0.25
fdiff9  diff9  0 vpd9 -0.25
fmean10 mean    0 vpd10 -0.25
fdiff10 diff10 0 vpd10 -0.25
fmean11 mean    0 vpd11 -0.25
fdiff11 diff11 0 vpd11 -0.25
fmean12 mean    0 vpd12 -0.25
fdiff12 diff12 0 vpd12 -0.25
fmean13 mean    0 vpd13 -0.25
fdiff13 diff13 0 vpd13 -0.25
fmean14 mean    0 vpd14 -0.25
fdiff14 diff14 0 vpd14 -0.25
fmean15 mean    0 vpd15 -0.25
fdiff15 diff15 0 vpd15 -0.25

xcore mean diff0 diff1 diff2 diff3 diff4 diff5 diff6 diff7 diff8 diff9 diff10 diff11 diff12 diff13 diff14 diff15
+ end_a end_b vdd 0 spot_core

.control
set num_threads=1
dc vpos 1.5 13.5 0.25
let xest = 16*i(vendb)/(i(venda) + i(vendb)) - 0.5
wrdata ideal_sweep.txt xest
.endc
.end
