=====================================
elevon-spot design review findings
=====================================

1 Findings
==========

The plan was reviewed against the specification before any circuit was
designed, by working concrete cases through it by hand. Each finding below
gives the case that fails, its severity, the change made to the plan (or the
reason for none), and the bench or run that now covers it. Severity *blocks*
means that the named rows could not be met without the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The divider output drains followed V_OUT/2. At x = 2.00 the drain of
       the I_n device sat at 78 mV, under the 125 mV tail source, so the pair
       could not carry the unit current and the reading was 2.5 to 3.5.
     - blocks peak, function, shift, mismatch, settling, model
     - Op amps 2 and 3 hold both output drains at V_REF/2. Op amp 1 servos
       the tail until (V_OUT + out2)/2 = V_REF/2, so I_u = V_REF/R.
     - peak sweep from x = 1.50 (points 1.50 to 2.00), function_typical
       (x = 2.00 is a dwell), startup at x = 2.00
   * - 2
     - The divider inputs left weak inversion at the brightest spot (end
       currents 15.4 and 2.8 uA at 10 uA, x = 2.00), so the reading moved by
       0.12 to 0.38 pitch from 0.5 to 10 uA.
     - blocks shift
     - Each conveyor copies its pixel at 1/k with k = 4, so the loop devices
       carry at most about 7 uA and stay in weak inversion.
     - shift (0.5 to 10 uA), the divider's own DC runs
   * - 3
     - Diode-connected divider inputs differ in drain voltage by
       n U_T ln(I_A/I_B), 60 to 80 mV at x = 2.00, which DIBL turns into a
       ratio error of several percent at short L.
     - blocks peak and shift at short L
     - The plan made the inputs active diodes with drains at V_REF/2. That
       loop could not be compensated over 20 nA to 7 uA (see the design
       failures), so each input is a diode through a low-threshold cascode
       that shares its gate and holds both input drains at the same low
       voltage. A plain diode at L = 0.18 lost 4% of log ratio, as the
       finding predicted.
     - peak_error_030, shift, stability_divider
   * - 4
     - 50 dB of line-end amplifier gain leaves an end-voltage difference
       that costs 0.043 to 0.052 pitch at width 0.30, 1 uA, x = 2.00 on
       fast_hot.
     - blocks peak_error_030 at fast_hot
     - At least 66 dB at the smallest end current on fast_hot. The loop_end
       bench prints its least DC loop gain beside the phase margin.
     - loop_end gain_db, peak_error_030, shift
   * - 5
     - A peak sweep from x = 2.00 to 13.00 eased a row stated over the
       inner 12 pixels.
     - eases a row
     - The sweep runs from 1.50 to 13.50 and prints the 2.00 to 13.00 figure
       beside it. Each width has its own row. The width-2.00 row is left
       unmet, because the algorithm alone errs 0.192 pitch there.
     - peak_error_030 to peak_error_200, centre_error_pitch
   * - 6
     - The mismatch budget used a plain 3 sigma. The row judges the mean
       plus three standard deviations of each sample's largest error, which
       carries the 0.044 pitch ideal error and folds the random part.
     - blocks mismatch
     - Random parts total at most 0.055 pitch: divider devices of 400 to
       600 um2, end offset difference near 0.2 mV, line segments 1.41 um
       wide.
     - mismatch (30 samples)
   * - 7
     - The line resistors were missing from the mismatch table. A 0.35 um
       segment has sigma(R) near 1.8% and costs 0.037 pitch at mid-line.
     - costs margin
     - Segments are 1.41 um wide.
     - mismatch
   * - 8
     - Loop benches that try only the ends of a current range pass a
       regulated cascode whose margin is least near 0.1 uA, where its poles
       cross. The least conveyor current is the -40 C dark current.
     - false pass of stability rows
     - Every loop bench sweeps at least three points a decade over the
       whole range and prints the least margin.
     - stability_conveyor, stability_end, stability_divider
   * - 9
     - V_END near 0.85 V with a line near 90 kOhm gave only 0.1 V across
       the line at 1 uA, so the end offset dominated mismatch.
     - costs margin
     - The line is 400 kOhm with k = 4. The end offset cost does not depend
       on k.
     - mismatch
   * - 10
     - The plain-centroid comparison figures did not state their range.
     - minor
     - The range is stated as 1.50 to 13.50.
     - none needed

2 Second review
===============

A second reading of the plan found the cases below. Each was checked with
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With the mean path dead the circuit is a plain centroid line, which
       meets the rows at widths 0.30 to 1.00. Only width 2.00 shows the
       fault, and that row is expected to stay unmet, so nothing gated a
       dead or halved mean.
     - false pass of the accuracy rows
     - Two rows of the project's own: the core's mean-subtraction gain
       within 0.97 to 1.03, and the peak error from x = 2.00 to 13.00 at
       width 2.00 at most 0.15 pitch, both at every corner.
     - mean_gain (mean bench), peak_centre_200
   * - 12
     - The settling bench stepped only between 5.50 and 9.50. A step to
       1.50 leaves the smaller end current near 30 nA, about a third of the
       symmetric case, and the divider input node slows in proportion.
     - false pass of settling
     - The bench steps 1.50 to 5.50, 5.50 to 9.50, 9.50 to 13.50 and back,
       and reports the slowest of the six.
     - settling
   * - 13
     - No block was clearly given the divider floor or its drain
       reference. The floor must sink the whole input sum, up to 6.8 uA,
       and each block designer could leave it to the other.
     - blocks function
     - spot_divider makes its own floor (18 kohm carrying 10 uA from vbp
       plus the whole input sum) and its own input-well bias. The first cut
       needs no drain reference because its inputs are cascoded diodes, and
       spot_bias makes neither.
     - function, peak, loop_divider

3 Review of the first cut
=========================

The first cut was read block by block, its sign-off run repeated on a clean
clone, and the reading's change for a 1 mV offset measured at typical
(width 0.50, 1 uA) in copies of the circuit. The cases below came out of
it. Figures come from the schematic, with the core extracted where the
covering run is a sign-off run after the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - 1 mV between the two line-end references moves the reading 0.131
       pitch at every x. The end amplifiers' 8/2 NMOS pairs and 2/4 lvt
       PMOS loads give about 2.7 mV sigma between the ends, about 0.35
       pitch sigma, most of the mismatch figure.
     - blocks mismatch
     - End pairs of 24/4 with low-threshold loads over 150 kohm give
       0.72 mV sigma between the ends. Pairs of 192 um^2 gave 0.53 mV but
       left loop_end at 46 deg and were not merged. Three attempts are on
       file and the row stays pending.
     - offset_end (30 samples), mismatch (0.387 pitch, pending), the
       mismatch budget
   * - 15
     - The op amps' 16/1 lvt PMOS pairs give about 2 mV sigma each, and
       each mV costs up to 0.028 to 0.030 pitch.
     - blocks mismatch
     - 128/4 low-threshold pairs, 0.82 mV sigma each, about 0.041 pitch
       sigma for the three.
     - offset_opamp (30 samples), scripts/sensitivity.tcl with the op amp
       patches (0.0280, 0.0290, 0.0290 pitch per mV)
   * - 16
     - The divider loop devices are 90 and 180 um^2 at L = 0.18. Each mV in
       the loop costs 0.10 pitch at mid-array, and larger devices slow the
       input node at the smaller end current.
     - blocks mismatch, settling
     - Two 400/0.25 units per loop device (200 um^2), k = 2 and a
       200 kohm line: 0.70 mV sigma, settling met at 4.97 us. The first
       try at 555/0.18 lost log-ratio gain on fast_hot (doc/failures.rst).
     - settling, offset_divider (30 samples), ratio_divider
   * - 17
     - Every point of a whole-circuit dc sweep restarted with gmin stepping
       under signoff, so one peak run took 8 to 14 minutes and CI ran 70
       minutes without finishing the shift bench.
     - blocks landing
     - ngspice's HSPICE mode solves each dc point from scratch. The peak
       and shift benches are transient staircases through the same 49
       positions and agree with the dc sweep within 1e-4 pitch.
     - CI wall time and CPU minutes in the closing note
   * - 18
     - The shift, supply, loop_reference and loop_output benches reached
       operating points through ngspice's transient fallback.
     - may hide a wrong state
     - The shift bench no longer needs it and supply ends in true gmin
       stepping. The two loop benches keep their pseudo-transient on
       slow_cold, and count a point only where every op amp holds its
       input within 10 mV of mid.
     - loop_reference and loop_output logs
   * - 19
     - The benches named the kit by an absolute path, so `make demo` failed
       where PDK_ROOT lies elsewhere.
     - costs users
     - The benches carry no model line, and `make demo` and `make plots`
       run through `signoff sim`, which takes the kit from PDK_ROOT.
     - make demo on a clean clone
   * - 20
     - The plot was PNG encoded by hand, without axis titles, units or a
       legend.
     - costs users
     - scripts/plot.tcl drives gnuplot (gnuplot-nox, installed by .ci/run)
       with labelled axes and a legend.
     - make plots
   * - 21
     - On slow_cold the reading hardly moves for 1.5 to 2 us after each
       step while the newly lit pixels turn on, and on steps toward the
       array ends it ends in a tail that halves every microsecond.
     - blocks settling
     - The k = 2 divider at 400/0.25 (row 16) settles in 4.97 us. The
       turn-on is unchanged.
     - settling (slow_cold)

4 Review of the change to k, the line and the divider
=====================================================

The change to k = 2, the 200 kohm line and the divider at 400/0.25 was
reviewed from the specification and a note of the changed plan alone,
after the change had been built and measured, by working cases by hand.
The reviewer assumed n = 1.3 to 1.5 and a specific current of 0.3 to
0.8 uA per square. Its findings are below. It found the headroom at 10 uA
and width 2.00 (0.554 V above V_END either way), the line-end sensitivity
and the supply current sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The brightest divider input at k = 2 is 9.1 uA (width 1.00,
       x = 13.5) to 11.5 uA (width 2.00), which puts the input devices at
       an inversion coefficient of 3e-3 to 1.2e-2 by hand, two to eight
       times the plan's 1.4e-3. The plan's rule is loose itself, since
       sqrt(IC)/2 at 1.4e-3 costs 0.067 pitch at x = 13, not 0.03.
     - costs margin on shift
     - Open. The shift row reads 0.046 pitch against 0.05. Shorter loop
       devices at the same area (L = 0.15) were suggested and not tried.
     - shift (typical)
   * - 23
     - With the input and output gates on the input node (about 3.4 pF)
       the time constant at the 69 nA end current of the step to x = 13
       is 1.3 to 1.5 us by hand, so 0.04 pitch takes 5.0 to 5.8 us.
     - may block settling
     - Open. The measured figure is 4.97 us against 5 us. Driving the
       loop gates from a buffer, so that the end current charges only the
       input device, was suggested.
     - settling (slow_cold)
   * - 24
     - The divider's 0.70 mV sigma alone is 0.072 to 0.083 pitch sigma,
       0.22 to 0.25 pitch at 3 sigma, and the 95% upper bound of sigma
       from 30 samples is 0.90 mV.
     - blocks mismatch
     - None within this architecture. The row stays pending with three
       attempts on file (the mismatch budget, section 4).
     - mismatch, offset_divider
   * - 25
     - The well clamp is stated only at 105 C. Over process and
       temperature its diode, not the resistor, sets the input well, which
       moves by 90 mV or more, and shifts the inputs' slope factor against
       the outputs' by about 1%, about 0.037 pitch at x = 13.
     - costs margin on the peak rows
     - Open. ratio_divider reads a log-ratio gain of 0.99 to 1.02 over the
       three corners, and peak_error_030 reads 0.139 on fast_hot.
     - ratio_divider at the three corners, peak_error_030

5 Review of the model plan
==========================

The plan of the behavioural model (the model notes, sections 2 to 5) was
reviewed from the specification and that plan alone, before the model was
written, by working cases through its equations in python3. The reviewer
found the ideal readings exact (width 1.00 at x = 1.50, 7.50 and 13.50,
width 2.00 at 2.50 and 12.50), the line weights and end offset separable,
the units and signs consistent, the divider parameters identifiable over
the planned grid and the lag well posed. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - With one pixel lit, mean_gain and rect_gain enter only as a
       product. Moving mean_gain from 1.00 to 1.03 with rect_gain refitted
       changed the end-current sum by 0.04 to 0.07%, below the simulator's
       tolerance, so the own row on the mean gain would be decided by
       noise.
     - blocks model_mean_gain
     - The first block run adds patterns with 15 of 16 pixels lit, where a
       3% mean gain error moves the sum by 45%.
     - tests/model_fit.tcl (front fit recovers both within 1% under noise),
       model bench at three corners
   * - 27
     - The mean-bus copy ratio appeared in no equation, so a fault in the
       conveyor's mean copy moved the transistors by up to 0.025 pitch at
       width 1.00 while the model did not move.
     - hides the model fault
     - The mean is g_mean times r_mean times the mean of the copies, and
       the own row holds their product (mean_path_gain).
     - fault missing_mean_unit: mean_path_gain 0.499 at typical, fails
       model_mean_gain
   * - 28
     - The specification asks for agreement over the width-1.00 sweep,
       and spots are swept across the array. The model is most sensitive
       outside x = 1.50 to 13.50 (rect_leak of 0.5 nA moves the reading
       0.153 pitch there, 0.102 inside).
     - scope
     - None. Every static sweep steps x from 1.50 to 13.50 (elevon-spot
       architecture, section 5), and agreement_pitch is taken over that
       sweep, as the model notes state. make records runs the model alone
       from x = 0 to 15.
     - model bench, doc/records.rst
   * - 29
     - The planned block runs stopped at 0.5 uA of end current and 5 uA
       of pixel current, while the records reach 20 uA, and a gain linear
       in ln S cannot fall at both ends of the range.
     - costs the records
     - The runs reach 20 uA of pixel current and 10 uA of end-current sum,
       and the log-ratio gain is quadratic in ln S. The front fit leaves
       out flat arrays and patterns above 2 uA, which the model does not
       hold (the line's headroom on slow_cold), and prints its error on
       them as unfitted_split_pitch; the divider fit starts at 0.15 uA of
       sum, below which its leakage at 105 C takes over.
     - model bench (unfitted_split_pitch at three corners), doc/records.rst
   * - 30
     - The plan did not say how a 10% to 90% time becomes the lag's time
       constant; taken as tau, the model would settle 2.2 times too slowly.
     - costs the settling record
     - tau = (t90 - t10)/ln 9.
     - tests/model_fit.tcl (exact exponentials), model test of the
       10-90% time against ln 9 tau

6 Not reached by the review
===========================

The review did not reach the op amp input range and stability with the
resistor body capacitance on fb, V_END against the end device's V_SG on the
slow_cold corner, rectifier leakage at 105 C and the layout.
These are left to the benches listed in the datasheet and to the next review.

7 Review of the plan after the drawn core
=========================================

The plan for meeting mismatch with margin (the architecture, section 10)
was reviewed from the specification, the plan and the figures on file, by
working cases by hand, before the change was built. Its findings are
below, numbered on from the earlier reviews. Figures in the last column
come from the runs named there, with the core extracted and the other
blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Mismatch read 0.386 pitch after three recorded attempts. The figure
       follows 0.048 + 2.6 RSS with RSS 0.130 (line ends 0.098, divider
       0.073, op amps 0.040, pixel chains 0.020).
     - blocks mismatch
     - A bounded line-end offset servo, divider loop devices of 300 um^2,
       regular-threshold op amp pairs near 1024 um^2, k = 4/3.
     - mismatch, 0.212 pitch (30 samples, typical); the budget in the
       mismatch notes, attempts 4 and 5
   * - 32
     - Settling met its row by 0.6% (4.97 us on slow_cold), and 4-pitch
       steps ending at x = 1.00 and 14.00 took 5.69 and 5.63 us.
     - costs margin, fails beyond the bench's range
     - The settling bench also runs the two edge steps, and the project
       row settling_edge holds them to 5 us. The pixel chains' keep-alive
       is 200 nA.
     - settling 4.67 us; settling_edge 5.47 us, open after three
       attempts (design failure notes)
   * - 33
     - The loop benches swept the current ranges of k = 4, while k = 2
       doubled the end currents.
     - false pass after any change of k
     - loop_end, loop_divider, loop_reference and loop_servo take their
       range from k, from the least end current of any row to the
       largest at 10 uA.
     - stability_end, stability_divider, stability_reference,
       stability_servo
   * - 34
     - The datasheet said every row holds at the six crossings, but make
       crossings ran only function, mean, stability and start-up.
     - a claim beyond what was run
     - make crossings also runs peak at every width, shift, settling and
       supply, and the crossings table records every figure.
     - make crossings, the crossings table
   * - 35
     - The line's headroom on slow_cold: at 10 uA, width 1.00 the taps
       reached 1.30 to 1.52 V against the rectifier's limit near 1.37 V.
     - costs margin
     - R_line falls with k to keep R_line I_line. At 10 uA, width 2.00 on
       slow_cold the taps still reach 1.08 to 1.49 V and the reading errs
       0.152 pitch; about 95 kohm or V_END 0.12 V lower would be needed.
       No row reaches 10 uA on slow_cold, so it is stated and left open.
     - peak copy at 10 uA, width 2.00, slow_cold (datasheet, section 4)
   * - 36
     - loop_reference reached its operating point only through the
       transient fallback.
     - may hide a wrong state
     - Each point starts from a tail replica with the loop held open and
       then closes it. One crossing (ss, 1.62 V, 105 C) still falls back
       at six points.
     - the loop_reference log at every corner and crossing
   * - 37
     - The core was matched pairwise, not by centroid, even and odd columns
       differed in wiring (tap capacitance 8.13 and 5.99 fF), the gaps
       beside columns 1 and 15 had no dummies, and no substrate tap stood
       between the n-well and the line.
     - costs matching on silicon
     - Every subtractor unit is two point-symmetric halves about the array
       centre, rectifier halves are stacked diode, output, output, diode,
       one column is drawn and repeated (taps 7.62 fF inside, 7.69 fF at
       the ends), with gap dummies and a substrate tap row.
     - core.toml (DRC, LVS, mean_gain at three corners); the layout plot
   * - 38
     - The servo's own input filter held it at its limit after power-up:
       on slow_cold the ends differ by about 100 mV for a microsecond,
       and a 1 Mohm filter keeps 25 mV of it.
     - blocks startup
     - The servo is held during power-up: inputs precharged from a buffer
       on V_END and shorted, integrator reset, correction near zero, until
       both line ends have been within a window of V_END for about 10 us.
     - startup at three corners and at the crossings; the power-up run of
       the worst mismatch sample
   * - 39
     - A servo of 3 to 5 us would take 0.6 to 1.0 mV of the ends' step
       error, 0.08 to 0.14 pitch.
     - blocks settling
     - Time constant of 75 to 80 us at every corner.
     - servo_excursion 0.0081 pitch (settling, slow_cold); stability_servo
   * - 40
     - A 3 to 5 us servo behind its 4 us filter keeps 45 to 60 deg.
     - costs margin
     - The 75 to 80 us servo keeps 80 deg or more.
     - stability_servo, 81.5 to 85.3 deg at three corners
   * - 41
     - k = 1 with 300 um^2 loop devices raises the divider's inversion
       level by 1.33 and extrapolates to a shift of 0.053 to 0.054 pitch.
     - blocks shift
     - k = 4/3 with 300 um^2 at L = 0.25.
     - shift 0.038 pitch (typical)
   * - 42
     - The divider's share closes only at 300 um^2.
     - costs margin
     - Loop devices of two 600/0.25 units, cascodes as they were.
     - offset_divider, 0.630 mV sigma (30 samples)
   * - 43
     - The op amps' offset comes mostly from the 128/4 low-threshold pairs.
     - costs margin
     - Regular-threshold pairs of four 512/0.5 units a side (1024 um^2)
       and 32/4 loads; loop_reference and loop_output rerun at every
       corner and crossing.
     - offset_opamp, 0.504 mV sigma (30 samples); stability_reference
       48.3 deg at the worst crossing, stability_output 56.1 deg
   * - 44
     - Line segments that keep their width while R_line falls lose area.
     - minor
     - Segments widened to 1.73 um at 43.13 um, the same area.
     - mismatch

8 Review of the offset servo
============================

The line-end offset servo and its power-up hold were reviewed by reading
and hand arithmetic, with the kit's model files, after the servo was
designed and before the whole sign-off run, by a reviewer who had no part
in it. The reviewer found the switch states over V_END of 0.6 to 1.1 V,
the order and size of the charge injected at release, the window
detectors' margins, the loop's poles, the input leakage at 105 C (about
2 pA of difference against 74 pA) and the headroom at both supply ends
sound. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The correction's bound was 67 nA at 31 uV per nA on slow_cold,
       2.08 mV, against 2.52 mV for 3.5 sigma of the ends' difference.
     - costs margin
     - Output tail of 83 nA (2.6, 3.2 and 4.2 mV at the three corners),
       integrator and balance capacitors scaled to keep the time constant.
     - offset_servo, 30 samples at slow_cold: largest correction 54.5 nA;
       stability_servo
   * - 46
     - On fast_hot the sourcing correction might leave the mirror output
       unsaturated, if the loads' V_SG is near 0.17 V.
     - costs margin, if confirmed
     - None made. The measured loop gain (26.5 dB at 0.1 Hz on fast_hot)
       argues against it, and the 83 nA tail cuts the swing needed.
     - offset_servo, 30 samples at fast_hot: 0.144 mV sigma left between
       the ends
   * - 47
     - The source-resistor bypass opens 1 to 6 us before release, while
       the stage's common mode settles over about 11 us, so an imbalance
       of the two nodes' capacitance moves the correction after release.
     - costs margin
     - Not made. Start-up keeps 2.6 us of margin on slow_cold; the
       comment states the real lead.
     - startup at three corners and at the crossings
   * - 48
     - The precharge buffer's offset (about 2.3 mV sigma) draws a common
       current from both ends at release.
     - minor
     - Not made. Start-up at three corners and the crossings stays within
       20 us.
     - startup
   * - 49
     - Stale comments: a bootstrapped input well, 0.9 to 1.1 V for the
       series switches, a 3 us bypass lead, a 12 us hold.
     - minor
     - Comments mended; the pair on the substrate and the low-threshold
       switch halves are recorded in the design failure notes.
     - none
   * - 50
     - The start-up bench did not check that the hold released.
     - minor
     - The bench prints the release time and gives no figure if the hold
       has not released by 30 us.
     - startup (release at 20.3 to 20.8 us at three corners)

The review did not reach the output tail's headroom on slow_cold by hand,
a slow supply ramp or a supply step, or an extracted layout of the servo,
which is not drawn.

9 Later findings
================

The landed circuit and its documents gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - Integrator beyond the break: op amp 1's local loop kept 3.5 to
       19 deg, ringing near 5 MHz.
     - blocks stability_reference
     - Op amp 1's own driver (64/2), Miller capacitor (36 x 36 um) and
       nulling resistor (1 x 40 um).
     - stability_reference
   * - 52
     - Documents left out that steps ending at x = 0.00 and 15.00, a 1 ms
       ramp and a dropout fail, and start-up time's start and band.
     - costs users
     - Stated in the datasheet, README and pending list, without figures.
     - none (documents)
   * - 53
     - Start-up was run at x = 2.00 alone; at 7.30 to 13.50 it took up
       to 26.3 us on slow_cold.
     - blocks startup
     - Mid's divider at 50 kohm with 20 pF; spot_wake resets op amp 1's
       integrator.
     - startup, five positions
   * - 54
     - Documents left out that V_REF and I_BIAS arrive with the supply
       ramp; present before it, start-up takes longer.
     - costs users
     - Datasheet and README state both cases, with figures.
     - none (documents; a bench copy run outside CI)
