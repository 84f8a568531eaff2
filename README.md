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
 pd0..pd15     16 x conveyor          core                          divider and output
 photodiode -->[regulated cascode]--3I/4--> mean bus -->[subtractor 16:1]
 cathodes                        --3I/4--> diff k <-- 3 mean/4
                                             |
                                      [rectifier k] --3(I_k - mean)+/4--> tap k of [res_high_po line]
                                                                   end_a |                | end_b
                                                                [end conveyor]    [end conveyor]
                                                         trim -->   I_A |                | I_B
                                   [offset servo] <-- end_a, end_b (1 Mohm each)
                                          [translinear divider]  I_p = I_u I_B/(I_A + I_B)
                                            | I_p            | I_n            ^ tail
                                    [op amp 2 + R] --> vout  [op amp 3 + R] --> out2
                                            +-- (vout + out2)/2 --> [op amp 1] --+   mid = vref/2
 ibias --> [bias] --> vbn, vbp, vend
```

## 2 Results

The figures below come from `signoff run signoff/spot.toml` on 2026-12-24
on this circuit: the core (subtractor, rectifiers and line) simulated from
its extracted layout, the other blocks from their schematics with junction
areas and estimated wire loads. Each figure is the worst over the corners
the row names. doc/datasheet.rst gives them with their conditions.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| peak_error_030 (pitch) | ≤ 0.15 | 0.135 | met |
| peak_error_050 (pitch) | ≤ 0.15 | 0.085 | met |
| peak_error_100 (pitch) | ≤ 0.15 | 0.055 | met |
| peak_error_200 (pitch) | ≤ 0.15 | 0.229 | pending, out of reach (algorithm alone 0.192); tool: signoff reads the locked out_of_reach entries as file paths |
| peak_centre_200, own (pitch) | ≤ 0.15 | 0.095 | met |
| shift (pitch) | ≤ 0.05 | 0.039 | met |
| mismatch, mean + 3 sigma of 30 (pitch) | ≤ 0.25 | 0.178 | met |
| settling, steps within x = 1.50 to 13.50 (us) | ≤ 5 | 4.95 | met |
| settling_edge, own, steps ending at x = 1.00 and 14.00 (us) | ≤ 5 | 5.63 | pending, three attempts; 4-pitch steps ending at x = 0.00 and 15.00 also fail, by more (no bench runs them, no figure) |
| servo_excursion, own (pitch) | ≤ 0.01 | 0.0080 | met |
| supply_current (uA) | ≤ 400 | 249.3 | met |
| function_typical / function (pitch) | ≤ 0.15 | 0.031 / 0.057 | met |
| mean_gain, core alone | 0.97 to 1.03 | 1.003 | met |
| stability conveyor / end / divider (deg) | ≥ 45 | 69.3 / 67.3 / 73.8 | met |
| stability reference / output (deg) | ≥ 45 | 49.6 / 57.1 | met |
| stability_servo, own (deg) | ≥ 45 | 83.4 | met |
| startup, from the start of a 10 us supply ramp from 0 V to a reading within 0.15 pitch of the spot, x = 1.50 to 13.50 (us) | ≤ 20 | 17.5 | met for that ramp, with V_REF and I_BIAS applied at its start (18.7 with them present before it, from a copy of the bench run outside CI); a 1 ms ramp or a 20 us dropout failed on the circuit before the integrator reset and were not run on this one (no bench runs them, no figure) |
| model_agreement (pitch) | ≤ 0.03 | 0.039 (fast_hot; 0.018 typical) | pending, three attempts |
| model_stretch (pitch, stretch) | ≤ 0.05 | 0.096 | printed |
| model_mean_gain, own | 0.97 to 1.03 | 1.002 | met |

Every open item, with its reason, is in signoff/pending. The curves in
doc/, doc/crossings.rst and doc/records.rst were made on the circuit
before the offset servo, the 300 um^2 divider and k = 4/3 and were not
rerun on it; start-up and the loops of the servo, the unit current and
the outputs were run at the six crossings (datasheet, section 4).

![reading error at the four widths](doc/peak_error.png)

## 3 Blocks

Each block is one subcircuit in its own file under circuits/. The table
below lists the blocks. spot_core (the subtractor, the 16 rectifiers and
the line) is drawn in Magic from layout/core.tcl and simulated from its
extraction in every sign-off run; spot_front holds wiring only.

| Cell | Function |
|---|---|
| spot_conveyor | Regulated cascode on the photodiode cathode with a PMOS amplifier and a lag network, copies the pixel current at 3/4 into the mean bus and the difference node, 50 nA keep-alive and a clamp on the difference node |
| spot_subtractor | PMOS mirror, 16-unit diode on the mean bus, one unit into each difference node, every unit in two halves |
| spot_rectifier | PMOS diode on the difference node and its unit output into a line tap, each a pfet_01v8 under an lvt device on the same gate so that the output copies the diode at every tap voltage |
| spot_line | res_high_po line, 4.17 kohm half segments at the ends and 15 x 8.33 kohm between taps, 133.3 kohm in all |
| spot_end | Low-threshold PMOS common-gate device holding a line end at V_END, two-stage amplifier of 77 dB or more with a 24/4 NMOS pair and low-threshold loads over 150 kohm, its first-stage output brought out as a port for the offset servo |
| spot_servo | Line-end offset servo: 1 Mohm filters from both line ends into a 100/20 NMOS pair (2000 um^2 a device) with low-threshold cascodes, a 17.5 pF integrator of about 80 us, and an output pair whose 83 nA tail bounds the correction current into end A's first stage; a self-timed hold (window detectors on both ends, a slow hold node, precharge buffer and switches) keeps it at zero correction until about 10 us after both ends regulate |
| spot_divider | nfet_01v8 translinear divider, each loop device two 600/0.25 units (300 um^2), cascoded diode inputs, each pair in its own p-well with a low-threshold clamp on the input well, floor of 10 kohm at 18 uA plus the input sum |
| spot_opamp | Two-stage Miller amplifier with a pfet_01v8 input pair of four 512/0.5 units a side (1024 um^2), 32/4 loads and 0.35 pF from output to inverting input, three instances; op amp 1, which follows its integrator above 1 MHz, takes a 64/2 driver and a 36 x 36 um Miller capacitor in place of 128/4 and 28 x 28 um |
| spot_scale | Six matched 400 kohm res_high_po resistors, mid's divider of two matched 100 kohm resistors with 20 pF, lead capacitors on the output loops, op amp 1's 20 pF integrator and its R/2 input resistor |
| spot_wake | Power-up reset of op amp 1's integrator: a 100/0.35 low-threshold pfet across it, on until a replica of an op amp input stage on mid conducts |
| spot_bias | Mirrors of I_BIAS into vbn and vbp, and V_END from an nfet diode and 225 kohm at 2 uA |

The first cut departs from the plan in several places, each recorded with
its cause in doc/failures.rst. The divider inputs are cascoded diodes
rather than active diodes, its devices sit in isolated p-wells (deep n-well
in layout) rather than on the substrate, and the pixel copies run at k = 4/3
with a 133 kohm line rather than k = 4 and 400 kohm. Op amp 1 integrates on a 20 pF capacitor in spot_scale. V_END
is made from an nfet diode and 225 kohm at 2 uA. Each conveyor carries a
keep-alive current and clamps its difference node, so that a dark pixel
turns on within the settling time at -40 C. The offset servo corrects
end A through a current into its amplifier's first stage rather than
through a reference of its own, so that both ends keep the shared V_END,
and its input pair sits on the substrate rather than in a well tied to its
common source.

The drawn core (below, 102.6 x 108.6 um) splits every subtractor and
rectifier unit into two 2/4 halves. The 32 mean diode halves and the two
halves of each output stand point-symmetric about the centre of a
four-row array, so that every output shares the diode's centroid, and
sixteen metal-2 tracks join each output's halves across the array. Each
rectifier column stacks its halves as diode, output, output, diode between
the two cascodes. The column with its tap riser and the metal-1 return of
its line strip is drawn alike for every pixel, so the extracted taps differ
by less than 1%. Dummies fill the gaps beside the half strips, and a
substrate tap row lies between the n-well and the line. Its own
configuration, signoff/core.toml, passes DRC, LVS and the mean-gain row at
the three corners on the extracted netlist.

![drawn core](doc/core_layout.png)

## 4 Pins

The IP has the pins below.

| Pin | Direction | Condition |
|---|---|---|
| pd0 to pd15 | input | photodiode cathodes, anodes on vss |
| vref | input | 1.0 V |
| ibias | input | 5 uA sunk by the IP |
| vout | output | V_REF·(x + 0.5)/16 into 2 pF |
| vdd, vss | supply | 1.62 to 1.98 V, vss is the substrate |

## 5 Use

The commands below build and check the project.

```
make check        # own tests, the drawn core, signoff run on every configuration, signoff/pending
make demo         # whole front end at typical through signoff sim, transfer and error table at width 1.00
make plots        # the curves in doc/ (peak_error, mismatch, shift, settling) and doc/core_layout.png
make model        # build/model/spot_front.osdi from model/spot_front.va (OpenVAF, generic CPU)
make records      # model bench at three corners, then the model's long records into doc/records.rst
make crossings    # each block's shortest bench at the range crossings, into doc/crossings.rst
make layout       # build/layout/spot_core.gds from layout/core.tcl
```

Every bench runs through `signoff sim`, which takes the kit from
`$PDK_ROOT`; the decks carry no model line of their own. The peak and
shift benches step the spot through their 49 positions as a transient
staircase, because under signoff's HSPICE compatibility mode ngspice solves
every point of a dc sweep from scratch. `tclsh scripts/sensitivity.tcl OUT
PATCH...` applies patches from scripts/sensitivity/ to a copy and gives the
reading's change per mV of a planted offset.

The behavioural model, model/spot_front.va, is fitted at each corner by the
model bench, a command bench in signoff/spot.toml (scripts/model_bench.tcl
with the fits of scripts/model_fit.tcl), from block runs through signoff's
netlist. doc/model.rst describes its equations and fits. The IP has no
logic, so there is no logic bench and no digital flow.

The project needs `signoff`, the sign-off tool of this workplace, with
ngspice 45, OpenVAF, Magic, Tcl 8.6, gnuplot and the sky130A kit under
`$PDK_ROOT`. The last line of
`signoff run` is its verdict. Only a last line of `SIGNOFF PASS` is signed
off. A `SIGNOFF OPEN` verdict means that every failing item is on the list in
`signoff/pending`, which `make check` prints. Every tool named in the
specification (ngspice, Magic, OpenVAF, Tcl) is served on this machine, so
none was replaced.

## 6 Files

The files are laid out as below.

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and spot_core and spot_front as wiring |
| benches/ | ngspice testbenches, the bench photodiode, the pin harness, the position staircase and the phase-margin routine that every loop bench sources |
| layout/ | core.tcl, the Magic script that draws spot_core, and plot.py, its picture |
| signoff/ | spot.toml and core.toml, the locked limits copy, the pending list, and crossings/spot.toml with the crossing corners (outside CI) |
| scripts/table.tcl | the transfer and error table that `make demo` prints |
| scripts/plot.tcl | the curves in doc/, drawn by gnuplot |
| scripts/crossings.tcl | doc/crossings.rst from the runs of `make crossings` |
| scripts/sensitivity.tcl | reading change per mV of an offset planted by a patch in a copy |
| model/ | spot_front.va, the Verilog-A model, and spot_front.spice, spot_front on the compiled model |
| scripts/model_bench.tcl, scripts/model_fit.tcl | the model bench (block runs, fit, model and transistor sweeps) and its fits |
| scripts/model_records.tcl | doc/records.rst, the model's long records |
| benches/model/ | the two block-run circuits of the model bench |
| tests/ | own tests, their cases and the planted circuit and layout faults |
| doc/ | the datasheet, the model notes and records, design review findings, design failures, the mismatch budget, the crossings table and the plots |
