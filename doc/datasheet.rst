==============================================
elevon-spot 16-pixel spot position front end
==============================================

1 Description
=============

elevon-spot takes the photocurrents of a line of 16 photodiodes and returns
the position of the peak of a light spot as a ratiometric voltage,

    V_OUT / V_REF = (x + 0.5) / 16,

where x is the spot position in pixel pitches from the centre of pixel 0.
The mean of the 16 currents is removed from every pixel at unit gain,
negative results are truncated to zero, and the centroid of what remains is
formed by a resistor line and a subthreshold translinear divider. A wide
spot therefore reads at its peak instead of being pulled toward the middle
of the array. The front end is continuous-time, has no clock and no logic,
and is built from the SKY130 kit's devices. There is no logic bench and no
digital flow, because there is no logic.

2 Block diagram
===============

Each pixel's regulated-cascode conveyor holds its cathode and copies the
photocurrent at 3/4 into a mean bus and a difference node. The drawn core
removes the mean (16-unit subtractor), rectifies each difference into a tap
of a 133 kohm res_high_po line, and the two regulated line ends deliver the
end currents I_A and I_B. A slow offset servo compares the two line ends
through 1 Mohm filters and corrects end A's amplifier by a bounded current
into its first stage, so that the ends' mismatch does not reach the
reading. The divider and three op amps give V_OUT = V_REF·I_B/(I_A + I_B).
A power-up reset (spot_wake) shorts op amp 1's integrator until the op
amps have the headroom to close the unit-current loop.

::

 pd0..pd15 --> 16 x conveyor --3I/4--> mean bus --> subtractor 16:1
                             --3I/4--> diff k <------ 3 mean/4
                                        |
                                 rectifier k --> tap k of the line
                                           end A |        | end B
                                        line-end conveyor  line-end conveyor
                                  trim --> (end A) |        |
                          offset servo <-- end A, end B through 1 Mohm
                                              I_A |        | I_B
                              translinear divider, op amps 1 to 3 --> vout
 ibias --> bias --> gate biases, V_END, divider floor

3 Pins
======

The pins are listed below with the conditions under which the figures of
section 5 were taken.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Condition
   * - pd0 to pd15
     - input
     - photodiode cathodes, anodes on vss; 0.5 pF and a dark current of
       1 nA at 105 C, halving every 8 C cooler, in the benches
   * - vref
     - input
     - 1.0 V through 1 kohm
   * - ibias
     - input
     - 5 uA sunk by the IP, from a source with 10 Mohm in parallel
   * - vout
     - output
     - V_REF·(x + 0.5)/16 into 2 pF
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V through 1 ohm; vss is the substrate

4 Operating conditions
======================

Every figure is taken at the three corners below unless a row names fewer.
The spot is a Gaussian of standard deviation 0.30 to 2.00 pitch whose
amplitude puts the stated peak current into the pixel it is centred on.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 105 C
     - low

Six further crossings of the ranges (ff and ss at 1.62 V and 105 C, ff at
1.98 V and -40 C, and the passives opposite the transistors) are run by
`make crossings` into doc/crossings.rst. The table there was made on the
circuit before the offset servo, the 300 um^2 divider and k = 4/3, and
`make crossings` was not rerun on this circuit. On this circuit only
start-up and the loops of the servo, the unit current and the outputs
were run at the six crossings (`signoff sim signoff/crossings/spot.toml`
with startup, loop_servo, loop_reference and loop_output, schematic with
the core extracted). Start-up, with the spot at the bench's five
positions, took 14.1 to 18.6 us, the slowest at ff, 1.98 V, 105 C with
passives high (x = 13.50). The servo kept 80.6 to 86.6 deg, with time
constants of 48.7 us (ff, 1.98 V, -40 C) to 131 us (ss, 1.62 V, 105 C).
The unit-current loop kept 50.1 deg or more broken with op amp 1's
integrator beyond the break and 46.4 deg or more for the outer loop alone
(ss, 1.62 V, -40 C, passives low), and the output amplifiers kept
55.9 deg (ff, 1.62 V, 105 C).

The line's headroom is least on slow_cold at 10 uA, where no row reaches.
With a 10 uA spot of width 2.00 the taps reach 1.08 to 1.49 V, and the
rectifier output of the brightest tap keeps only 1.4 mV across its
low-threshold cascode, so it leaves saturation. The line ends still
regulate within 0.1 mV, and the reading errs up to 0.152 pitch (0.142 with
k = 2 and the 200 kohm line). Keeping the taps below the rectifier's limit
near 1.37 V would need R_line near 95 kohm or V_END about 0.12 V lower.
These figures come from a copy of the peak bench at 10 uA, core extracted,
run outside CI.

5 Electrical characteristics
============================

The figures below come from `signoff run signoff/spot.toml` of 2026-12-24
on the circuit of this datasheet (offset servo, divider of 300 um^2,
k = 4/3, op amp 1 with its own output stage, mid's divider of 50 kohm
and the integrator reset). The core is simulated from
its extracted layout, capacitance only, and the other blocks from their
schematics with junction areas and estimated wire loads. Each figure is
the worst over the corners the row names (typical, slow_cold and fast_hot
unless stated). The reading error is taken over x = 1.50 to 13.50 with no
trim.

.. list-table::
   :header-rows: 1
   :widths: 46 16 16 22

   * - Parameter
     - Limit
     - Worst figure
     - Status
   * - Reading error, width 0.30, 1 uA (pitch)
     - ≤ 0.15
     - 0.135
     - met
   * - Reading error, width 0.50, 1 uA (pitch)
     - ≤ 0.15
     - 0.085
     - met
   * - Reading error, width 1.00, 1 uA (pitch)
     - ≤ 0.15
     - 0.055
     - met
   * - Reading error, width 2.00, 1 uA (pitch)
     - ≤ 0.15
     - 0.229
     - open, out of reach (section 10)
   * - Reading error, width 2.00, x = 2.00 to 13.00 (pitch)
     - ≤ 0.15 (own row)
     - 0.095
     - met
   * - Shift over 0.5 to 10 uA, width 1.00, typical (pitch)
     - ≤ 0.05
     - 0.039
     - met
   * - Mismatch, mean + 3 sigma of 30 samples, width 0.50, typical (pitch)
     - ≤ 0.25
     - 0.178
     - met
   * - Settling to 0.04 pitch, six 4-pitch steps within x = 1.50 to
       13.50, 0.5 uA, slow_cold (us)
     - ≤ 5
     - 4.95
     - met
   * - Settling, steps ending at x = 1.00 and 14.00, slow_cold (us)
     - ≤ 5 (own row)
     - 5.63
     - open (section 10)
   * - Offset servo's excursion on the six steps, slow_cold (pitch)
     - ≤ 0.01 (own row)
     - 0.0080
     - met
   * - Supply current, 10 uA, width 1.00, typical (uA)
     - ≤ 400
     - 249.3
     - met
   * - Reading error in a transient, 1 uA, five positions (pitch)
     - ≤ 0.15
     - 0.057
     - met
   * - Mean-subtraction gain of the core (extracted)
     - 0.97 to 1.03 (own row)
     - 1.003
     - met
   * - Start-up, from the start of a 10 us supply ramp from 0 V to a
       reading within 0.15 pitch of the spot position, x = 1.50 to
       13.50 (us)
     - ≤ 20
     - 17.5
     - met for that ramp only (below)

The settling row is met for 4-pitch steps within x = 1.50 to 13.50. Steps
that end nearer the ends of the array leave the smaller end current lower,
and the divider input that carries it settles with a time constant of
C n U_T / I_B, which grows as that current falls. The steps of the settling
bench that end at x = 1.00 and 14.00 take 5.63 us. 4-pitch steps that end
at x = 0.00 and 15.00 also fail the 5 us limit, by more than those ending
at x = 1.00 and 14.00. No bench of the project steps to x = 0.00 or 15.00,
so no figure is given for them.

The start-up bench ramps the supply from 0 V, an unpowered chip, to its
corner's value in 10 us, with a spot of width 1.00 at 1 uA at x = 1.50, 2.00,
7.30, 12.00 and 13.50 in turn. V_REF (1.0 V through 1 kohm) and I_BIAS (5 uA
with 10 Mohm) are applied at the start of the ramp, with every node at zero.
The time runs from the start of the ramp to the last moment the reading is
outside 0.15 pitch of the spot position, and the figure is the slowest of the
five: 17.5 us on slow_cold (x = 13.50), 15.2 us at typical and 14.7 us on
fast_hot. With V_REF and I_BIAS present before the ramp instead, as from a
reference that stays powered, the same five positions take up to 18.7 us on
slow_cold (x = 13.50), 15.3 us at typical and 14.5 us on fast_hot from the
start of the ramp. These come from a copy of the start-up bench that holds the
supply at 0 V for 10 us from its operating point before the same ramp, run
outside CI on 2026-12-24 with the core extracted and the rest schematic.

While the supply is below about 1.5 V on slow_cold the op amps' PMOS pairs,
with their inputs near 0.5 V, lack headroom. Their gates lift mid with the
supply, and mid's divider of 50 kohm with 20 pF brings it back within 1 mV by
14.4 us on slow_cold. spot_wake shorts op amp 1's integrator until a replica
of an op amp input stage on mid conducts (at 1.52 V on slow_cold, 1.35 V at
typical and 1.19 V on fast_hot), so that the open unit-current loop does not
charge it the wrong way.

These times hold for a 10 us ramp alone. A slower ramp (1 ms) and a short
supply dropout (20 us, then a 10 us ramp back) failed the 20 us start-up row
on the circuit before mid's divider and spot_wake took their present form;
with the slow ramp the offset servo's hold releases before the supply is up.
No bench of the project runs these two cases, and they were not run on this
circuit, so no figure is given for them.

Every feedback loop is held to 45 degrees of phase margin over the current
range it carries, taken from k. The least margins of the same run are:
pixel conveyor 69.3 deg, line end 67.3 deg, divider input 73.8 deg,
unit-current loop 49.6 deg, output amplifiers 57.1 deg and the offset
servo 83.4 deg (time constant 78 to 82 us at the three corners). The
unit-current loop is broken at op amp 1's output twice, once with the
20 pF integrator and the divider's tail gate beyond the break, which
takes in op amp 1's local loop through the integrator (51.9 deg, crossing
near 4.5 MHz), and once with the integrator on the op amp side, which
leaves the outer loop alone (49.6 deg, near 0.2 MHz). The figure is the
lesser of the two.

With the worst of the 30 mismatch samples the offset servo settles over
several of its time constants after power-up. The power-up run of that
sample (benches/powerup.sp) was not completed on this circuit; an earlier
version of the servo, with a 67 nA output tail, came within 0.25 pitch at
23.5 us and within 0.04 pitch at 115.7 us on its worst of four samples at
typical.

6 Typical curves
================

The curves below are made by `make plots` from the benches through
`signoff sim`, with the core extracted and the other blocks schematic.
They were made on the circuit before the offset servo, the 300 um^2
divider and k = 4/3, and were not redrawn on this circuit; section 5 gives
this circuit's figures. The
reading error against position is shown for the four widths at typical,
with the spread over the three corners.

.. image:: peak_error.png

The shift plot gives, for each light level, the reading minus the mean of
the five levels at each position (width 1.00, typical).

.. image:: shift.png

The settling plot gives the reading minus its final value after each of the
six steps of the settling bench (slow_cold).

.. image:: settling.png

The mismatch plot is the histogram of the largest error of each of the 30
samples (typical, width 0.50).

.. image:: mismatch.png

7 Matching
==========

The mismatch budget, with each contributor's offset from 30 samples of its
offset bench and its measured sensitivity, is kept in the mismatch notes
(doc/mismatch.rst, attempt 5). The line ends leave 0.127 mV sigma with the
offset servo (0.017 pitch), the divider loop 0.630 mV (0.066 pitch) and
each op amp 0.504 mV (0.025 pitch for the three). The root sum of squares
of about 0.076 pitch predicts 0.247 for the mismatch row; the sign-off run
measures 0.178.

8 Behavioural model
===================

model/spot_front.va is a Verilog-A model of the whole front end for
OpenVAF, with the pins of the transistor-level cell. Its equations, the
block runs that give each parameter and the fit are described in the model
notes (doc/model.rst). The model bench (`model` in signoff/spot.toml) makes
the block runs at each corner through signoff's netlist, with the core
extracted, fits the parameters, compiles the model and compares it with
the transistors over the width-1.00 position sweep. The figures and fitted
parameters below come from `signoff sim signoff/spot.toml model --corner
typical,slow_cold,fast_hot` of 2026-12-23 on the circuit of section 5; the
sign-off run of the same tree gives the same values.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - Model against transistors, width 1.00 (pitch)
     - ≤ 0.03
     - 0.0073
     - 0.0080
     - 0.0234
   * - Model error, width 2.00, x = 2.50 to 12.50 (pitch)
     - ≤ 0.05 (stretch)
     - 0.032
     - 0.060
     - 0.032
   * - Model's end-split error on the unfitted patterns (pitch)
     - 
     - 0.012
     - 0.022
     - 0.002
   * - Mean path gain (own row, typical)
     - 0.97 to 1.03
     - 0.999
     - 1.000
     - 0.999

The fitted parameters at each corner are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - typical
     - slow_cold
     - fast_hot
   * - pd_voltage
     - V
     - 0.489
     - 0.231
     - 0.769
   * - copy_gain
     - 
     - 0.5002
     - 0.4993
     - 0.5010
   * - copy_offset
     - nA
     - 27.4
     - 27.2
     - 28.1
   * - mean_copy_ratio
     - 
     - 1.0006
     - 1.0007
     - 1.0006
   * - mean_gain
     - 
     - 0.9987
     - 0.9989
     - 0.9979
   * - rect_gain
     - 
     - 0.9988
     - 0.9984
     - 0.9971
   * - rect_knee
     - pA
     - 91
     - 122
     - 240
   * - rect_leak
     - pA
     - 34
     - 30
     - 17
   * - end_ratio
     - 
     - -0.0049
     - -0.0071
     - -0.0182
   * - end_offset
     - pA
     - 2.1
     - 3.1
     - 3.6
   * - ratio_gain
     - 
     - 1.0071
     - 1.0124
     - 1.0028
   * - ratio_gain_slope
     - 
     - 0.0037
     - 0.0054
     - 0.0048
   * - ratio_gain_curvature
     - 
     - -0.00032
     - 0.00011
     - -0.00163
   * - ratio_offset
     - 
     - -1.4e-6
     - 1.6e-6
     - 7.0e-6
   * - output_scale
     - 
     - 0.9964
     - 0.9976
     - 0.9915
   * - output_offset
     - 
     - 0.0019
     - 0.0013
     - 0.0043
   * - settle_charge
     - A s
     - 3.22e-14
     - 2.36e-14
     - 4.36e-14
   * - settle_floor
     - ns
     - 192
     - 270
     - 121

The model holds the circuit where it was fitted: spots up to 2 uA of peak
pixel current and divider input sums from 0.15 to 10 uA. Flat arrays and
brighter spots are run and left out of the fit, and the model's error on
them is the third figure above. The records too long for CI (the transfer at
0.01 pitch for widths 0.20 to 3.00, light levels 0.1 to 20 uA and the error
against width at each corner) are made from the model by `make records`
and are in doc/records.rst, which names the run.

9 Layout
========

The core (subtractor, rectifiers and line) is drawn by layout/core.tcl with
Magic's device generators at 102.6 × 108.6 um. Every subtractor and
rectifier unit is drawn as two 2/4 halves. The subtractor's four rows hold
the 32 mean diode halves and the two halves of each output point-symmetric
about the array centre, so a linear gradient in either direction moves
every output with the mean diode. Each rectifier column stacks diode,
output, output and diode halves between its two cascodes. Every pixel's
column, with its tap riser and the metal-1 return of its line strip, is
drawn alike, and dummies stand at the array ends, in the gaps beside the
half strips and at both sides of the line. A substrate tap row lies
between the n-well and the line. signoff/core.toml signs the core off on
its own: DRC is clean in KLayout and Magic, LVS matches, and the mean gain
holds at the three corners on the extracted netlist. The conveyors, line
ends, divider, op amps, scale network and bias are not drawn.

The extracted wiring capacitance of the core's nodes is given below, each
node's total to ground and to its neighbours.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Node
     - Columns
     - Capacitance (fF)
   * - Line tap
     - 1 to 14
     - 7.62
   * - Line tap
     - 0 and 15
     - 7.69 and 7.67
   * - Difference node
     - 7 and 8
     - 18.5 and 17.7
   * - Difference node
     - 0, 1, 14 and 15
     - 27.1 to 28.5
   * - Mean bus
     - all
     - 149.9

The difference nodes differ because the track that joins an output's two
halves spans the distance between them, from one column pitch at the
centre to fifteen at the ends. They carry 7 to 17 fF more than in the
earlier drawing with whole units, which lengthened every step of the
settling bench on slow_cold by 0.02 to 0.04 us, with the other blocks
unchanged.

.. image:: core_layout.png

10 Verification and open items
==============================

The sign-off run ends SIGNOFF OPEN for spot and SIGNOFF PASS for core. The
open items below are listed in signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Reason
   * - Reading error, width 2.00
     - The specified algorithm alone errs 0.192 pitch at x = 1.50 and 13.50
       (elevon-spot architecture, section 3.1); three attempts are
       recorded. signoff reads the locked out_of_reach entries as file
       paths and reports an error, so the row is listed with a tool
       reason.
   * - Model agreement
     - 0.039 pitch on fast_hot (0.018 typical, 0.026 slow_cold), missed
       since the divider and op amp change; three attempts recorded in the
       design failure notes.
   * - Edge settling
     - 5.63 us against 5 us (own row) for the steps ending at x = 1.00
       and 14.00; three attempts recorded. The settling row is met for
       steps within x = 1.50 to 13.50. 4-pitch steps ending at x = 0.00
       and 15.00 also fail 5 us, by more; no figure is given for them
       (section 5).
   * - Model stretch
     - 0.096 pitch at slow_cold against the stretch goal of 0.05, which
       gates nothing.

Three faults are planted by patches applied to a copy, and each is caught:
swapped difference outputs of conveyors 1 and 2 fail the function row at
typical, a missing unit of the conveyor's mean-bus copy fails the model's
mean path gain row, and a mean bus cut one column short fails LVS. The
design review findings are in doc/design_review.rst and every design
failure met, with its cause and fix, is in doc/failures.rst.
