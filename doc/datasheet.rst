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
photocurrent at 1/2 into a mean bus and a difference node. The drawn core
removes the mean (16-unit subtractor), rectifies each difference into a tap
of a 200 kohm res_high_po line, and the two regulated line ends deliver the
end currents I_A and I_B. The divider and three op amps give
V_OUT = V_REF·I_B/(I_A + I_B).

::

 pd0..pd15 --> 16 x conveyor --I/2--> mean bus --> subtractor 16:1
                             --I/2--> diff k <------ mean/2
                                        |
                                 rectifier k --> tap k of the line
                                           end A |        | end B
                                        line-end conveyor  line-end conveyor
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
1.98 V and -40 C, and the passives opposite the transistors) are covered by
`make crossings` in doc/crossings.rst, where every row is met.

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

The figures below come from the sign-off run of 2026-12-23 on a clean clone
(`signoff run signoff/spot.toml`, called by .ci/run with an empty HOME). The
core (subtractor, rectifiers and line) is simulated from its extracted
layout, capacitance only, in every row. The other blocks are simulated from
their schematics with junction areas and estimated wire loads, so every
figure below is from the schematic with the core extracted, except the
mean gain, which holds the extracted core alone. The reading error is taken
over x = 1.50 to 13.50 with no trim. A dash marks a corner that the row does
not name.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Status
   * - Reading error, width 0.30, 1 uA (pitch)
     - ≤ 0.15
     - 0.102
     - 0.097
     - 0.137
     - met
   * - Reading error, width 0.50, 1 uA (pitch)
     - ≤ 0.15
     - 0.048
     - 0.057
     - 0.087
     - met
   * - Reading error, width 1.00, 1 uA (pitch)
     - ≤ 0.15
     - 0.007
     - 0.031
     - 0.050
     - met
   * - Reading error, width 2.00, 1 uA (pitch)
     - ≤ 0.15
     - 0.187
     - 0.161
     - 0.235
     - open, out of reach (section 9)
   * - Reading error, width 2.00, x = 2.00 to 13.00 (pitch)
     - ≤ 0.15 (own row)
     - 0.051
     - 0.053
     - 0.100
     - met
   * - Shift over 0.5 to 10 uA, width 1.00 (pitch)
     - ≤ 0.05
     - 0.046
     - -
     - -
     - met
   * - Mismatch, mean + 3 sigma of 30 samples, width 0.50 (pitch)
     - ≤ 0.25
     - 0.386
     - -
     - -
     - open (section 7)
   * - Settling to 0.04 pitch, 4-pitch steps, 0.5 uA (us)
     - ≤ 5
     - -
     - 4.97
     - -
     - met
   * - Supply current, 10 uA, width 1.00 (uA)
     - ≤ 400
     - 205.0
     - -
     - -
     - met
   * - Reading error in a transient, 1 uA, five positions (pitch)
     - ≤ 0.15
     - 0.005
     - 0.026
     - 0.045
     - met
   * - Mean-subtraction gain of the core (extracted)
     - 0.97 to 1.03 (own row)
     - 1.001
     - 1.003
     - 0.997
     - met
   * - Start-up from a 10 us supply ramp (us)
     - ≤ 20
     - 13.5
     - 13.7
     - 13.0
     - met

Every feedback loop is held to 45 degrees of phase margin over the whole
current range it carries. The least margins are below, from the same run.

.. list-table::
   :header-rows: 1

   * - Loop
     - typical
     - slow_cold
     - fast_hot
   * - Pixel conveyor, dark current to 10 uA (deg)
     - 75.5
     - 82.5
     - 69.3
   * - Line end, 10 nA to 7 uA (deg)
     - 75.5
     - 81.3
     - 56.7
   * - Line-end amplifier gain, least (dB)
     - 86.3
     - 82.2
     - 85.7
   * - Divider input, 20 nA to 14 uA (deg)
     - 72.2
     - 73.1
     - 72.7
   * - Unit-current servo (deg)
     - 57.7
     - 54.3
     - 61.0
   * - Output amplifiers into 2 pF (deg)
     - 68.1
     - 74.2
     - 61.9

6 Typical curves
================

The curves below are made by `make plots` from the benches through
`signoff sim`, with the core extracted and the other blocks schematic. The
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

The reading's sensitivity to an offset was measured by planting a 1 mV
source in a copy of the circuit (scripts/sensitivity.tcl, typical, width
0.50, core extracted). The budget below uses the offsets of 30-sample runs
of each block's offset bench. It is the product's column of the mismatch
budget (doc/mismatch.rst), which also holds the three attempts.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Sensitivity (pitch/mV)
     - Offset sigma
     - Reading sigma (pitch)
     - Allotted (pitch)
   * - Line-end difference
     - 0.135
     - 0.72 mV
     - 0.098
     - 0.025
   * - Divider loop
     - 0.104
     - 0.70 mV
     - 0.073
     - 0.040
   * - Op amps 1 to 3
     - 0.028 to 0.029
     - 0.80 mV each
     - 0.040
     - 0.020
   * - Pixel chains
     - 
     - 
     - about 0.02
     - 0.015

The root sum of squares is about 0.13 pitch, which predicts about 0.41 for
the mismatch row against the 0.386 measured. Meeting 0.25 needs end pairs
of about four times and divider devices of about three times their present
area, which the line-end loop's margin and the settling row do not allow in
this architecture.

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
       (elevon-spot architecture, section 3.1). Three attempts are
       recorded in the design failure notes; best figures 0.187, 0.161
       and 0.229 pitch. Between x = 2.00 and 13.00 the error is within
       0.100 pitch.
   * - Mismatch
     - 0.386 pitch against 0.25, three attempts with their budgets
       (section 7 and doc/mismatch.rst); best figure 0.336 from larger end
       pairs that left the line-end loop at 46 deg.
   * - Model stretch
     - 0.060 pitch at slow_cold against the stretch goal of 0.05, which
       gates nothing.

Three faults are planted by patches applied to a copy, and each is caught.
Swapping the difference outputs of conveyors 1 and 2 fails the function
row at typical (0.207 pitch). Leaving out one of the two units of the
conveyor's mean-bus copy moves the model's mean path gain to 0.499 and
fails the own row that holds it. Cutting the core's mean bus one column
short fails LVS. The design review findings, with their failing cases and
covering runs, are in doc/design_review.rst, and every design failure met,
with its cause and fix, is in doc/failures.rst.
