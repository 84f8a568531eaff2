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
on main as it stands (first-cut amplifiers and divider, stacked rectifier,
drawn core). "Largest" is the largest change of the reading over the 49
positions and "mean" its mean, both per mV.

.. list-table::
   :header-rows: 1

   * - Offset of 1 mV at
     - Patch
     - Largest (pitch)
     - Mean (pitch)
   * - the reference of line end A's amplifier
     - end_reference
     - 0.1350
     - 0.1333
   * - the gate of the divider's I_p output pair
     - divider_output
     - 0.1005
     - 0.0812
   * - the input of op amp 1
     - opamp1
     - 0.0280
     - 0.0161
   * - the input of op amp 2
     - opamp2
     - 0.0299
     - 0.0195
   * - the input of op amp 3
     - opamp3
     - 0.0299
     - 0.0195

3 Budget
========

The table below sets each contributor's sigma against its share. The
offset sigma, its source and the resulting reading sigma (offset times the
largest sensitivity) are given for the circuit on main.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Offset sigma
     - Source of the offset sigma
     - Reading sigma (pitch)
     - Share (pitch)
   * - line-end difference, two end amplifiers (8/2 NMOS pairs, 2/4 lvt
       PMOS loads)
     - about 2.7 mV
     - kit coefficients, not sampled
     - about 0.36
     - 0.025
   * - divider loop, 90 and 180 um^2 at L = 0.18
     - 0.87 mV
     - offset_divider bench, 30 samples at typical, run on the divider
       branch that is not merged
     - about 0.087 at mid-array
     - 0.040
   * - op amps 1 to 3, 16/1 lvt PMOS pairs
     - about 2 mV each
     - kit coefficients, not sampled
     - about 0.10 for the three
     - 0.020
   * - pixel chains (conveyor copies, subtractor unit, rectifier pair)
     - a few % of current each
     - ripple of about ±0.04 pitch in the sampled sweeps
     - about 0.02
     - 0.015
   * - line segments, w = 1.41 um
     - not measured
     - 
     - about 0.008 (plan)
     - 0.008
   * - root sum of squares
     - 
     - 
     - about 0.38
     - 0.055

With 0.38 pitch of random sigma the figure is expected near
0.08 + 2.6 x 0.38 = 1.07 pitch. The sign-off run on a clean clone read
1.075 pitch (2026-12-23, core extracted), so the budget accounts for what the row measures. The line-end
difference is most of it: 0.025 pitch at 0.135 pitch per mV needs
sigma(V_A - V_B) of 0.19 mV, more than ten times below the first cut.
Resizing the end amplifiers and op amps to their shares is not merged, so
the row stays pending. A divider of 200 um^2 per loop device measured
0.79 mV sigma in the same bench, because nfet_01v8 at L = 0.18 matches about
1.5 times worse than the coefficient gives, so its share needs either
about 2.5 times that area or a longer device.
