# elevon-spot

elevon-spot is a 16-pixel optical position front end for a laser-triangulation
sensor on SKY130. It takes the currents of a line of 16 photodiodes and
returns the position of the peak of the light spot as a ratiometric voltage,
V_OUT/V_REF = (x + 0.5)/16, where x is the spot position in pixel pitches
from the centre of pixel 0. The output drives 2 pF. V_REF and a 5 uA bias
current come from the system.

A plain current-mode centroid misreads a wide spot, because its tails are
lost off the ends of the array. This front end removes the mean of the 16
pixel currents from every pixel at unit gain, truncates negative results to
zero, and takes the centroid of what remains, so the reading follows the
peak. The front end is continuous-time and has no clock and no logic.

## 1 Block diagram

The signal path is shown below. Every current is a copy, never a shared
branch.

```
 pd0..pd15     16 x conveyor         core                          divider and output
 photodiode -->[regulated cascode]--I/4--> mean bus -->[subtractor 16:1]
 cathodes                        --I/4--> diff k <-- mean/4
                                            |
                                     [rectifier k] --(I_k - mean)+/4--> tap k of [res_high_po line]
                                                                  end_a |                | end_b
                                                               [end conveyor]    [end conveyor]
                                                                   I_A |                | I_B
                                         [translinear divider]  I_p = I_u I_B/(I_A + I_B)
                                           | I_p            | I_n            ^ tail
                                   [op amp 2 + R] --> vout  [op amp 3 + R] --> out2
                                           +-- (vout + out2)/2 --> [op amp 1] --+   mid = vref/2
 ibias --> [bias] --> vbn, vbp, vend
```

## 2 Pins

The IP has the pins below.

| Pin | Direction | Condition |
|---|---|---|
| pd0 to pd15 | input | photodiode cathodes, anodes on vss |
| vref | input | 1.0 V |
| ibias | input | 5 uA sunk by the IP |
| vout | output | V_REF·(x + 0.5)/16 into 2 pF |
| vdd, vss | supply | 1.62 to 1.98 V, vss is the substrate |

## 3 Results

RESULTS_TABLE

## 4 Use

Two commands set the project up and check it:

```
make demo     # whole front end at the typical corner, transfer and error table for width 1.00
make check    # own tests, then signoff run on every configuration, then signoff/pending
```

The project needs `signoff`, the sign-off tool of this workplace, with
ngspice 45, Tcl 8.6 and the sky130A kit under `$PDK_ROOT`. The last line of
`signoff run` is its verdict. Only a last line of `SIGNOFF PASS` is signed
off. A `SIGNOFF OPEN` verdict means that every failing item is on the list in
`signoff/pending`, which `make check` prints. Every tool named in the
specification (ngspice, Magic, OpenVAF, Tcl) is served on this machine, so
none was replaced.

## 5 Files

The files are laid out as below.

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and spot_core and spot_front as wiring |
| benches/ | ngspice testbenches, the bench photodiode and the pin harness |
| signoff/ | sign-off configuration, the locked limits copy and the pending list |
| scripts/table.tcl | the transfer and error table that `make demo` prints |
| tests/ | own tests, their cases and the planted fault |
| doc/ | design review findings and design failures |
