==============================
elevon-spot mismatch budget
==============================

1 Method
========

The mismatch row judges the mean plus three standard deviations, over 30
seeded samples at typical, of each sample's largest reading error over
x = 1.50 to 13.50 at width 0.50 and 1 uA. That figure is about the nominal
error plus 2.6 times the sigma of the random part, so with a nominal error
near 0.08 pitch the random part must stay near 0.055 pitch sigma.

Each contributor's sensitivity is measured by planting a 1 mV source in a
copy of the circuit and comparing the peak sweep with that of an unchanged
copy, both at typical, width 0.50, 1 uA, core extracted::

    tclsh scripts/sensitivity.tcl OUT.txt scripts/sensitivity/*.patch

The patches are never applied to the product. The offset sigma of each
contributor comes from the kit's coefficients (3.4 mV um/sqrt(WL) for
nfet_01v8, 5.9 mV um/sqrt(WL) for pfet_01v8) unless a sampled run is named.

2 Sensitivities
===============

The sensitivities below were measured on 2026-12-23 with the command above,
on the circuit as it stands (divider at 400/0.25, k = 2, 200 kohm line,
drawn core). "Largest" is the largest change of the reading over the 49
positions and "mean" its mean, both per mV. The first cut (k = 4, 400 kohm
line) gave 0.1350, 0.1005 and 0.0280 to 0.0299, so the change of k and
line left them where section 3.2 of the architecture puts them.

.. list-table::
   :header-rows: 1

   * - Offset of 1 mV at
     - Patch
     - Largest (pitch)
     - Mean (pitch)
   * - the reference of line end A's amplifier
     - end_reference
     - 0.1354
     - 0.1341
   * - the gate of the divider's I_p output pair
     - divider_output
     - 0.1043
     - 0.0842
   * - the input of op amp 1
     - opamp1
     - 0.0280
     - 0.0161
   * - the input of op amp 2
     - opamp2
     - 0.0290
     - 0.0179
   * - the input of op amp 3
     - opamp3
     - 0.0290
     - 0.0179

3 Budgets of the attempts
=========================

Each attempt is listed with its budget. The reading sigma of a contributor
is its offset sigma times its largest sensitivity (times the root of three
for the op amps), and the predicted figure is the nominal error at width
0.50 plus 2.6 times the root sum of squares. Offsets named by a bench come
from 30 seeded samples of that bench at typical; the rest use the kit's
coefficients. The measured figure is the mismatch row (30 samples, typical,
core extracted, the rest schematic).

.. list-table::
   :header-rows: 1

   * - Contributor
     - Share (pitch)
     - First cut
     - Attempt 1
     - Attempt 2 (product)
     - Attempt 3 (not merged)
   * - line-end difference
     - 0.025
     - about 2.7 mV (8/2 pairs), 0.36
     - 0.723 mV (offset_end), 0.098
     - 0.723 mV, 0.098
     - 0.529 mV (offset_end), 0.072
   * - divider loop
     - 0.040
     - 0.87 mV (offset_divider), 0.087
     - 0.87 mV, 0.091
     - 0.702 mV (offset_divider), 0.073
     - 0.702 mV, 0.073
   * - op amps 1 to 3
     - 0.020
     - about 2 mV each, 0.10
     - 0.823 mV each (offset_opamp), 0.041
     - 0.823 mV each, 0.041
     - 0.823 mV each, 0.041
   * - pixel chains
     - 0.015
     - about 0.02
     - about 0.02
     - about 0.02
     - about 0.02
   * - root sum of squares
     - 0.055
     - 0.38
     - 0.141
     - 0.130
     - 0.112
   * - predicted figure
     - 
     - 1.07
     - 0.44
     - 0.41
     - 0.36
   * - measured figure
     - 0.25 (limit)
     - 1.075
     - 0.419
     - 0.387
     - 0.336

The attempts changed these parts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
   * - 1
     - End amplifier pairs of 24/4 (96 um^2) with 40/10 low-threshold
       loads over 150 kohm, op amp pairs of 128/4 low-threshold PMOS
       (512 um^2) with 16/4 loads and 0.25 pF from output to inverting
       input. Start-up at slow_cold rose to 19.6 us against 20 us.
   * - 2
     - Divider loop devices of two 400/0.25 units (200 um^2), k = 2 and a
       200 kohm line, which also met settling (4.97 us) and
       peak_error_030 (0.139 at fast_hot) and took start-up at slow_cold
       to 14.9 us.
   * - 3
     - End amplifier pairs of 32/6 (192 um^2) on attempt 2. Start-up read
       15.1 us at slow_cold, but loop_end fell to 46.5 deg on fast_hot and
       46.2 deg at ff, 1.62 V and 105 C, and 80 or 120 kohm of nulling
       resistance in place of 100 kohm gave 39.6 and 12.2 deg. It is
       recorded and not merged.

After the attempts the op amps were run at twice their current to hold
the unit-current loop's margin at the crossings (the design failure notes).
offset_opamp then reads 0.80 mV sigma (30 samples), so the op amps' share
is unchanged, and the sign-off run on a clean clone reads 0.386 pitch.

4 Divider of 300 um^2 and regular-threshold op amps
===================================================

The divider's loop devices are two 600/0.25 units (300 um^2), the pixel
copies run at k = 4/3 with a 133 kohm line, and each op amp has a
pfet_01v8 pair of 1024 um^2 with 32/4 loads. The line ends are unchanged.
The sensitivities were measured again on this circuit (divider_output
0.1048 and 0.0843, end_reference 0.1351 and 0.1339, opamp1 0.0281 and
0.0161, opamp2 and opamp3 0.0291 and 0.0179). The table gives the budget
with the offsets of 30 samples of each bench at typical (schematic).

.. list-table::
   :header-rows: 1

   * - Contributor
     - Offset sigma
     - Reading sigma (pitch)
   * - line-end difference
     - 0.723 mV (unchanged)
     - 0.098
   * - divider loop
     - 0.630 mV (offset_divider)
     - 0.066
   * - op amps 1 to 3
     - 0.504 mV each (offset_opamp)
     - 0.025
   * - pixel chains
     - 
     - about 0.02
   * - line segments
     - 
     - 0.011
   * - root sum of squares
     - 
     - 0.123
   * - predicted figure (0.0525 + 2.6 x RSS)
     - 
     - 0.372
   * - measured figure (30 samples, core extracted, the rest schematic)
     - 
     - 0.372

The divider and the op amps remain above their shares of 0.057 and 0.020.
The divider's 0.63 mV is within the sampling spread of the 0.56 mV that the
kit's coefficients give for 300 um^2 with the cascodes, and the op amps'
loads of 128 um^2 carry most of their 0.50 mV. Loads of 16/8 read 0.41 mV
but cost the output loop its margin at ff, 1.62 V and 105 C (the design
failure notes). With the line ends at their servo's share of 0.015 the
same budget predicts 0.0525 + 2.6 x 0.076 = 0.25 pitch.

5 Line-end offset servo
=======================

Attempt 5 adds the line-end offset servo to attempt 4. The servo compares
the two line ends through 1 Mohm filters with a pair of 2000 um^2 devices
and corrects end A, so the line ends' share is set by what the servo
leaves between them: the offset_servo bench gives V_A - V_B directly, with
the servo in place, from 30 samples at typical. The sensitivities are
those of section 4. The keep-alive current of the pixel chains is 50 nA, as
in attempts 1 to 4.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Offset sigma
     - Reading sigma (pitch)
     - Share (pitch)
   * - line-end difference, servo in place
     - 0.127 mV (offset_servo; 0.117 mV slow_cold, 0.144 mV fast_hot)
     - 0.017
     - 0.015
   * - divider loop
     - 0.630 mV (offset_divider)
     - 0.066
     - 0.057
   * - op amps 1 to 3
     - 0.504 mV each (offset_opamp)
     - 0.025
     - 0.020
   * - pixel chains
     - 
     - about 0.02
     - 0.020
   * - line segments
     - 
     - 0.011
     - 0.011
   * - root sum of squares
     - 
     - 0.076
     - 0.066
   * - predicted figure (0.049 + 2.6 x RSS)
     - 
     - 0.247
     - 0.22
   * - measured figure (30 samples, core extracted, the rest schematic)
     - 
     - 0.173
     - 0.25 (limit)

The divider and the op amps stay above their shares, and the line ends
land near theirs. The measured figure lies below the prediction, the first
attempt where the two part by more than 0.004 pitch; the 30-sample sigmas
of the divider and op amps carry about 13% of sampling spread each.
During design the same circuit with 200 nA and 400 nA of keep-alive read
0.212 and 0.196 pitch.

6 Outcome
=========

The mismatch row is met by attempt 5: 0.173 pitch (mean + 3 sigma of 30
samples at typical, width 0.50). The product is attempt 5 with op amp 1's
own output stage and compensation (a 64/2 driver and a 36 x 36 um Miller
capacitor), which reads 0.178 pitch in the sign-off run named in the
datasheet. Op amp 1 keeps the pair and loads of op amps 2 and 3, which
carry the offset, so the budget keeps 0.504 mV for it. offset_opamp reads
op amp 1's own follower at 0.365 mV sigma over 30 samples, and the budget
keeps the larger figure. The sensitivities were not measured again after
this change. Attempts 1 to 3 added area at the line ends and the divider
only and reached 0.336 pitch at best; the servo takes the line ends from
0.098 to 0.017 pitch without loading the line ends' own loop.

For start-up, mid's divider was then made two R/4 resistors of four
5.73 x 433 um units each, four times the area of the former units, with
20 pF on mid, and the integrator reset spot_wake was added. The two
resistors of mid, like the other resistors of the scale network, are not
a row of the budget above, and the sensitivity of a mid offset was not
measured. The sign-off run with them (2026-12-24) reads 0.178 pitch.
