* function.sp  whole front end in transient, five spot positions
.include cells.spice
.include photodiode.spice
.include harness.spice

.param vdd=1.8 width=1.00

vsup  vsup  0 {vdd}
vlvl  level 0 1.0

* 10 us at each position, moved in 100 ns
vpos pos 0 pwl(0 2.00 10u 2.00 10.1u 4.75 20u 4.75 20.1u 7.50 30u 7.50
+ 30.1u 10.25 40u 10.25 40.1u 13.00 50u 13.00)

.control
set num_threads=1
save v(vout) v(vref) v(pos)
tran 20n 50u

* an aborted or short transient gives no figure
strcmp aborted "$curplot" "const"
if $aborted = 0
  echo "function: the transient did not run, no figure"
else
  let tend = vecmax(time)
  if tend lt 49.9e-6
    echo "function: the transient stopped at $&tend s, no figure"
  else

    * reading over the last 1 us of each dwell
    let xest = 16*v(vout)/v(vref) - 0.5
    meas tran x1 avg xest from=9u to=10u
    meas tran x2 avg xest from=19u to=20u
    meas tran x3 avg xest from=29u to=30u
    meas tran x4 avg xest from=39u to=40u
    meas tran x5 avg xest from=49u to=50u
    let error = abs(vector(5)*0 + x1 - 2.00)
    let error[1] = abs(x2 - 4.75)
    let error[2] = abs(x3 - 7.50)
    let error[3] = abs(x4 - 10.25)
    let error[4] = abs(x5 - 13.00)
    print error
    let worst = vecmax(error)
    echo "error_pitch = $&worst"
  end
end
.endc
.end
