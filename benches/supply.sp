* supply.sp  supply current at 10 uA, width 1.00, three spot positions
.include cells.spice
.include photodiode.spice
.include harness.spice

.param vdd=1.8 width=1.00

vsup  vsup  0 {vdd}
vlvl  level 0 10

* 10 us at each position, moved in 100 ns
vpos pos 0 pwl(0 2.00 10u 2.00 10.1u 7.50 20u 7.50 20.1u 13.00 30u 13.00)

.control
set num_threads=1
save i(vsup) v(vout)
tran 20n 30u

* an aborted or short transient gives no figure
strcmp aborted "$curplot" "const"
if $aborted = 0
  echo "supply: the transient did not run, no figure"
else
  let tend = vecmax(time)
  if tend lt 29.9e-6
    echo "supply: the transient stopped at $&tend s, no figure"
  else

    * mean over the last 2 us of each dwell
    meas tran idd1 avg i(vsup) from=8u to=10u
    meas tran idd2 avg i(vsup) from=18u to=20u
    meas tran idd3 avg i(vsup) from=28u to=30u
    let current = -1e6*idd1
    if -1e6*idd2 gt current
      let current = -1e6*idd2
    end
    if -1e6*idd3 gt current
      let current = -1e6*idd3
    end
    echo "idd_ua = $&current"
  end
end
.endc
.end
