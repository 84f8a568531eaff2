* mean.sp  mean-subtraction gain of the core
.include ../circuits/subtractor.spice
.include ../circuits/rectifier.spice
.include ../circuits/line.spice
.include ../circuits/core.spice

.param vdd=1.8

* One pixel copy at 250 nA and fifteen at 25 nA, as the conveyors sink them
* at 1 uA peak, so the mean is 39.0625 nA and only pixel 7 conducts.
.param bright=250n dim=25n

vsup vsup 0 {vdd}
rsup vsup vdd 1

* both line ends held at 1.1 V through 1 kohm, as the end conveyors hold them
vend vendsrc 0 1.1
rea  vendsrc end_a 1k
reb  vendsrc end_b 1k

xcore mean diff0 diff1 diff2 diff3 diff4 diff5 diff6 diff7 diff8 diff9 diff10
+ diff11 diff12 diff13 diff14 diff15 end_a end_b vdd 0 spot_core

* pixel copies
i0  diff0  0 {dim}
i1  diff1  0 {dim}
i2  diff2  0 {dim}
i3  diff3  0 {dim}
i4  diff4  0 {dim}
i5  diff5  0 {dim}
i6  diff6  0 {dim}
i7  diff7  0 {bright}
i8  diff8  0 {dim}
i9  diff9  0 {dim}
i10 diff10 0 {dim}
i11 diff11 0 {dim}
i12 diff12 0 {dim}
i13 diff13 0 {dim}
i14 diff14 0 {dim}
i15 diff15 0 {dim}

* mean copies, one from each pixel
imean mean 0 {bright + 15*dim}

.control
set num_threads=1
op

* The line carries what the rectifiers pass: pixel 7's copy less the
* subtracted mean, plus the leakage of the fifteen dark rectifiers.
strcmp ran "$curplot" "const"
if $ran ne 0
  let line = i(vend)
  let mean = @imean[dc]/16
  let gain = (@i7[dc] - line)/mean
  print line
  echo "gain = $&gain"
else
  echo "mean: no operating point, no figure"
end
.endc
.end
