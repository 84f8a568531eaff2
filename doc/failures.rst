============================
elevon-spot design failures
============================

1 Failures and fixes
====================

Each failure met while designing is kept here with its cause and its fix.
Figures name the run that showed them; all come from the schematic unless
stated.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Where
     - Cause
     - Fix
   * - shift bench
     - A comparison written with '>' inside the bench's control block wrote
       a file instead of comparing, so the running maximum over the light
       levels never moved.
     - The comparisons use 'gt' and 'lt'.
   * - unit-current loop
     - With op amp 1 built like op amps 2 and 3, the loop through the
       divider tail has a gain near 30 at DC (tail transconductance times
       R/2), so it crossed over above the output loops. The function bench
       at typical showed the tail swinging between the rails from 2 us on
       and readings of 1.7 to 7.3 pitch.
     - Op amp 1 integrates on a 20 pF MIM capacitor from tail to sum, placed
       in spot_scale, which now has a tail port. The function bench then
       read within 0.093 pitch.
   * - divider log-ratio gain
     - With four equal loop devices the common source sat 45 mV below the
       floor at 1 uA peak (input sum 0.44 uA against I_u = 2.5 uA). The
       slope factor of nfet_01v8 moves with the source voltage, so the
       output log ratio came out 5% short of the input's, and the peak
       bench at typical read 0.21 pitch toward the centre at x = 1.50 and
       13.50. Divider-only DC runs at typical give about 0.1% of log ratio
       per mV between common source and floor. Lengths of 1 and 4 um, W/L
       up to 500, and bulks tied to sources (0.05% per mV) did not remove
       it, so it is neither drain-induced barrier lowering nor the
       inversion level alone.
     - The outputs are five times wider than the inputs, which puts the
       common source on the floor at an input sum near 0.5 uA, the middle
       of the 1 uA rows. The ratio then moves by about 3.4% for each
       factor e of input sum, which remains in the shift row and at widths
       0.30 and 2.00.
   * - divider input drive
     - The plan drives each divider input gate from an amplifier that holds
       its drain at V_REF/2. That loop's gain is proportional to the end
       current, which spans 20 nA to 7 uA, while its second pole is the
       amplifier's output resistance against about 4 pF of gate. Worked
       through by hand, no compensation found keeps 45 degrees at 7 uA and
       settles in 5 us at 20 nA with a uA-biased amplifier. It was not
       simulated.
     - The inputs are diode-connected, a single-pole loop at every current.
       The drains then differ by n U_T ln(I_A/I_B), which the peak bench
       did not show: lengths of 1 and 4 um gave the same reading at x = 2.00. The
       divider has no vref2 or vbn port, and takes vbp for its floor.
   * - divider floor
     - A diode-connected floor device sits at 0.36 to 0.50 V across the
       input sum range in a typical-corner DC run, which leaves no room for
       the common source below the output drains at 0.5 V.
     - The floor is a 25 kohm res_high_po carrying 6 uA of its own from a
       PMOS source on vbp, so it rests near 0.12 V at 1 uA peak.
   * - pixel conveyor copies
     - The NMOS copy units (W = 2, L = 8 with W = 4, L = 0.5 on top) left
       saturation at 10 uA on slow_cold, where diff sits at 0.25 V, and the
       diff copy lost 1.36%.
     - Units of W = 8, L = 4 with W = 16, L = 1 on top. The error is now at
       most 0.73% from 50 nA to 10 uA at the three corners.
   * - pixel conveyor loop
     - A plain 40 dB regulation amplifier gave 34 to 39 degrees of margin
       near 1 uA in the loop_conveyor bench.
     - A 190 kohm and 0.5 pF lag network on the amplifier output and
       0.2 pF from pd to that output. The least margin is now 69 degrees
       (fast_hot, 50 nA).
   * - line-end amplifier headroom
     - On slow_cold the end amplifier's pfet_01v8 mirror diode needed about
       1.2 V, which left its NMOS input pair in triode with the inputs at
       V_END. The line ends sat at 0.915 V against V_END = 1.18 V and
       differed by 4 mV, and the function bench read 0.37 pitch off.
     - Low-threshold PMOS loads and driver in the end amplifier, and V_END
       from a replica of the divider input device plus 225 kohm at 2 uA in
       spot_bias. The ends then sit within 0.2 mV of V_END = 1.065 V at
       x = 2.00 on slow_cold.
   * - line-end loop margin
     - The line-end pole falls lowest against the crossover near 0.5 uA of
       end current. The loop_end bench gave 41.7 degrees there on fast_hot
       and 45.4 degrees at typical with a 10 kohm nulling resistor.
     - The nulling resistor is 50 kohm, which puts a left-half-plane zero
       near 2 MHz over that pole. The least margin is now 73.4 degrees
       (fast_hot, 0.5 uA).
   * - line-end device at 7 uA
     - With W/L = 40 the common-gate device entered strong inversion at
       7 uA on fast_hot, its gate fell to 0.23 V, the amplifier's sink
       left saturation and its gain fell to 58.7 dB.
     - W/L = 160 at the same gate area (W = 80, L = 0.5) keeps the gate at
       0.43 V. The least gain is now 77.4 dB over 10 nA to 7 uA at the
       three corners, and 82.3 dB at 10 nA on fast_hot.
   * - photodiode width
     - The bench photodiodes read the spot width from a global parameter,
       so the peak deck never named {width} and signoff refused it. After
       the width became an instance parameter, a pattern that matched only
       single spaces left pixels 0 to 9 at the default width 1.00.
     - Every photodiode instance, in the harness and in the ideal-algorithm
       test, passes sigma={width}. The ideal-algorithm test failed three of
       its four widths until it did.
   * - dark pixel turn-on
     - At -40 C a dark pixel carries a few fA, so after a step its
       conveyor's top diode and copy node took about 5 us to turn on. The
       settling bench on slow_cold read 8.4 to 11 us for every step,
       including the symmetric 5.50 to 9.50 steps.
     - Each conveyor sinks a keep-alive current of about 50 nA from pd.
       Every pixel carries the same amount, so the mean subtraction removes
       it.
   * - rectifier gate slew
     - A pixel below the mean drives its difference node to vdd. On
       slow_cold the PMOS threshold is near 1 V, so the node had to fall
       1.07 V at 24 nA before the rectifier conducted, about 4 us.
     - An lvt follower on the mean bus sets a rail, and a long diode-
       connected NMOS clamp holds the difference node about 0.28 V above the
       mean. A clamp with its gate on the mean forced the rectifiers on at
       typical and fast_hot, and an lvt rectifier leaked 1.8 nA per dark
       pixel at fast_hot, so both were rejected. The settling bench then
       read 4.89 us on slow_cold.
   * - divider level dependence
     - With W/L = 40 inputs and W/L = 200 outputs the log-ratio gain still
       moved 15% with the input sum (0.960 at 0.15 uA to 1.114 at 7 uA,
       typical, divider-only DC runs), and the shift bench read 0.416 pitch.
       Forcing the floor from 0.05 to 0.35 V at a fixed sum moved it by
       0.1%, so the cause is the inputs' inversion level, which reaches
       moderate inversion at a few uA while the outputs stay at a fixed
       level, and not the source voltage named in the earlier entry.
     - Short, wide loop devices (L = 0.18, inputs W = 500, outputs twice
       that), a low-threshold cascode in each input diode that holds both
       input drains at the same low voltage (a plain diode at this length
       lost 4% through DIBL), and an input p-well at 0.25 V below a floor
       that rises with the input sum, whose growing reverse bias cancels
       most of the remaining drift. The outputs' well is tied to the common
       source. The ratio now holds within 0.7% from 0.15 to 7 uA at typical
       and the shift bench reads 0.046 pitch. Fast_hot still loses 4% at
       0.15 uA. The loop devices need isolated p-wells in layout.
   * - sign-off run time
     - Under the HSPICE compatibility mode that signoff sets for sky130,
       ngspice runs a whole operating point from its initial junction
       voltages at every point of a dc sweep, instead of starting Newton
       from the last point. The whole front end does not converge from
       there without gmin stepping, so each point cost about 5 s (7 points
       in 38 s at typical, alone on the machine), one peak sweep 4 to 14
       minutes, and the shift bench did not finish in signoff's 30 minutes.
       A larger itl1 did not help (7 points in 51 s).
     - The peak and shift benches step the spot through the same 49
       positions as a transient staircase (benches/staircase.spice), 16 us
       a position, and read each point 1 us before it moves on. A point that
       still moves by more than 0.003 pitch over its last 3 us voids the
       figure. The readings agree with the dc sweep within 1e-4 pitch at
       typical (width 0.30, x = 1.50 to 3.00), one peak run takes about
       20 s and the shift bench 85 s.
   * - mean gain on slow_cold
     - The mean bench gives the line pixel 7's copy less the mean, so its
       gain reads the rectifier's output-to-diode ratio magnified by the
       bright-to-mean current ratio (6.4). A plain 4/4 rectifier output at
       the tap (Vsd near 0.5 V) against its diode (Vsd near 1.18 V) was
       0.6% low on slow_cold, and the bench read 1.036.
     - Diode and output are each a stack of the matched pfet_01v8 under a
       pfet_01v8_lvt on the same gate. The mean bench reads 1.0013,
       1.0027 and 0.9970 at typical, slow_cold and fast_hot.
   * - loop bench operating points
     - On slow_cold the loop_reference and loop_output benches reach the
       operating point of the lopsided points (share 0.1) only through the
       pseudo-transient that each bench asks for with optran, after gmin
       and source stepping fail. The sign-off run noted it.
     - Kept, because each point is counted only where every op amp holds
       its inverting input within 10 mV of mid and the line ends within
       5 mV of V_END, which is the intended state. The shift bench, now a
       transient, no longer needs the fallback, and the supply bench's
       operating point ends in true gmin stepping.
   * - core LVS
     - The core's schematic carried the estimated wire loads (the cdiff
       and cmean capacitors), which LVS refuses as ideal elements.
     - They are removed from circuits/core.spice and
       circuits/subtractor.spice, since extraction now gives the core's
       wiring capacitance (819.5 fF in all).
   * - core DRC
     - The first drawn core failed LU.3 in the middle of the array, where
       p-diffusion lay more than 15 um from an n-tap.
     - An n-tap row runs between the subtractor and the lower cascodes.
   * - circuit fault after drawing
     - The planted fault swapped two line taps in circuits/core.spice. Once
       the core was simulated from its extraction the edit changed nothing,
       and the function bench read 0.030 pitch with it applied.
     - The fault now swaps the difference outputs of conveyors 1 and 2 in
       circuits/front.spice, which stays schematic. The function bench at
       typical reads 0.177 pitch with it.
   * - settling and divider area, attempt 1
     - A divider of two 555/0.18 units per loop device (about 200 um^2
       each) with the pixel copies at k = 2, a 200 kohm line and an lvt
       diode that clamps the input well at 105 C settled in 4.93 us on
       slow_cold and read 0.143, 0.118 and 0.204 pitch at width 0.30.
       It read 0.152 pitch from x = 2.00 to 13.00 at width 2.00 on
       fast_hot, which misses peak_centre_200, and 0.288 over the inner 12
       pixels there. Its loop offset was 0.79 mV sigma in 30 samples of
       the offset_divider bench against 0.87 mV for the first cut, because
       nfet_01v8 at L = 0.18 matches about 1.5 times worse than
       3.4 mV um/sqrt(WL).
     - Kept on its own branch until the fast_hot error at width 2.00 was
       found. The first two figures did not reproduce on a rerun (next
       entries but one), and attempt 2, the loop devices at 400/0.25, is
       in the product.
   * - peak_error_200, three attempts
     - The specified algorithm alone errs 0.192 pitch at x = 1.50 and
       13.50 at width 2.00 (elevon-spot architecture, section 3.1), so no
       circuit meets 0.15 there. Attempt 1 (the first cut with the
       level-compensated divider, schematic) read 0.218, 0.179 and 0.229
       pitch at typical, slow_cold and fast_hot. Attempt 2 (keep-alive and
       clamp added, schematic) read 0.216, 0.212 and 0.250. Attempt 3
       (stacked rectifier, core drawn and extracted) read 0.216, 0.212 and
       0.250 in the sign-off run of 2026-12-23 on a clean clone. With the
       divider at 400/0.25 and k = 2 the sign-off run on a clean clone reads
       0.187, 0.161 and 0.235 (core extracted).
     - None: the row stays pending as out of reach, with its best figure.
       From x = 2.00 to 13.00 the project's own row peak_centre_200 holds.
   * - line-end reference
     - Holding end A to end B with one matched amplifier takes the line's
       conductance out of end B's loop within A's bandwidth, so B's node is
       only its common-gate transconductance and capacitance. With the
       first-cut amplifiers wired so, loop_end (broken at either end) gave
       33 deg at 16 nA on end B at typical; with a 1000 um^2 pair in A it
       gave -66 to -12 deg.
     - Each end is still held to V_END by its own amplifier.
   * - line-end capacitance
     - The line ends are charged only by the tap currents at power-up. An
       extra 2.5 pF at each end (the gate of a 1000 um^2 pair) took the
       start-up bench to 33.1, 28.6 and 21.1 us (slow_cold, typical,
       fast_hot) and loop_end to 36 deg near 100 nA; 0.5 pF alone took
       slow_cold to 20.6 us. A four times larger Miller capacitor for the
       2.5 pF case took settling from 6.65 to 8.03 us.
     - The end pair is 96 um^2 per device and the loads, on internal nodes,
       carry the rest of the matching through 150 kohm source resistors.
   * - line-end offset trim
     - A slow integrator with 2000 um^2 inputs behind 1 Mohm, comparing end A
       with end B and trimming end A's amplifier, gave 0.107 mV sigma over
       200 samples and loop_end margins of 74 deg or more. At power-up its
       inputs drew their charge from the line ends, it integrated the ends'
       start-up difference to the end of its range, and recovered with a
       25 us time constant, so the start-up bench gave no figure within
       35 us. A dead-band pull-up into each end cut start-up with 2.5 pF
       per end from 28.6 to 20.5 us at typical, still above 20 us.
     - Not used.
   * - line-end nulling resistor
     - With the larger end pair the line-end pole fell, and the 50 kohm
       nulling resistor left 34 deg on fast_hot. At 150 kohm the loop
       crossed again near 9 MHz at 2 to 7 uA on slow_cold with negative
       margin.
     - 100 kohm, least margin 57 deg (fast_hot).
   * - op amp offset
     - The op amp inputs at 0.5 V need a pfet_01v8_lvt pair (10.9 mV um).
       3000 um^2 pairs with resistor-degenerated loads gave 0.31 mV sigma,
       but a degenerated copy of the load as driver cannot pull the output
       to 25 mV, an undegenerated driver left up to 0.9 mV of systematic
       offset on fast_hot, and long undegenerated loads with their driver
       copy needed a 0.7 MHz amplifier, with which loop_reference fell to
       3 deg at typical.
     - 512 um^2 pair and 64 um^2 loads with the driver a copy of the load,
       and 0.25 pF from output to inverting input: 0.94 mV sigma.
   * - loop phase wrap
     - With 0.1 pF from output to inverting input, the output loop's
       phase at the outermost points of loop_output started a full turn
       away, and pm_deg read 62.4 deg at typical against a least margin of
       55.4 deg at those points once folded back.
     - With 0.25 pF no point wraps, and the shared margin routine now
       folds each margin into -180 to 180 deg before taking the least.
   * - divider ratio on fast_hot
     - The input well, held at 0.25 V by a resistor, sat 0.06 V forward of
       the floor at small input sums at 105 C. The ratio_divider bench on
       fast_hot gave a log-ratio gain of 0.75 at 0.05 uA of input sum, 0.94
       at 0.15 uA and 0.97 at 0.25 uA (k = 4), and the B input's drain
       voltage collapsed to 42 mV at 7.8 nA. Removing the junction areas
       moved it only from 0.75 to 0.81, so junction leakage is not the main
       cause. Tying the well to the floor gave 0.91, 0.98 and 0.98 there
       but let the gain drift 2.7% over the sum at typical.
     - A low-threshold diode (200/0.5) across the well resistor pulls the
       well to about 0.16 V at 105 C and leaves it near 0.28 V at typical
       and slow_cold. With k = 2 the gain on fast_hot is 0.97 at 0.3 uA of
       sum, but 0.90 at 0.1 uA, and peak_error_030 on fast_hot fell from
       0.240 to 0.202 pitch, still above 0.15.
   * - divider output cascodes
     - Low-threshold cascodes on the output devices, like the inputs',
       cut the ratio drift over the input sum from 1.7% to 0.6% at
       typical, but their gates loaded the input nodes and the settling
       bench on slow_cold read 5.97 us instead of 5.09 us.
     - The outputs are plain devices with their drains at V_REF/2, and
       the input cascodes are half the input width (4.85 to 4.93 us).
   * - divider device width
     - A single 1110 um input device stopped the run with "could not find
       a valid modelname", because the kit's nfet_01v8 bins end at
       W = 1000 um.
     - Two 555 um units per input and per output.
   * - divider floor at k = 2
     - With the floor scaled for k = 2 as 9 kohm and 20 units, the shift
       check (7 positions, 5 levels, typical) read 0.058 pitch. With
       15 kohm and 12 units it read 0.032, but the input nodes rose so far
       at 14 uA that the line ends lost regulation and loop_divider found
       no operating point there on slow_cold.
     - 12 kohm and 15 units: shift check 0.045 pitch, loop_divider 74.0
       degrees on slow_cold up to 14 uA. The peak check at width 0.30
       then read 0.153 pitch at typical, so the well resistor went from
       250 to 280 kohm, which gave 0.143.
   * - divider offset estimate
     - The offset_divider bench (30 samples, typical) read a loop offset
       sigma of 0.78 mV with 200 um^2 loop devices, against 0.48 mV from
       3.4 mV um over the root of the area. The first cut's divider read
       0.87 mV against 0.62 mV. Devices of L = 0.18 in this kit match
       about 1.5 times worse than the coefficient.
     - With 400/0.25 units the bench reads 0.70 mV in 30 samples. The
       loop needs about three times the area for 0.4 mV, which the
       settling row does not allow at k = 2.
   * - divider and line at k = 2, figures on rerun
     - The divider at 555/0.18 with the 200 kohm line was rerun through
       signoff sim with the core extracted from the rebuilt layout. It
       read settling 5.25 us on slow_cold, peak_error_030 0.133, 0.110 and
       0.190 pitch (typical, slow_cold, fast_hot) and peak_centre_200
       0.082, 0.055 and 0.139. The width-0.30 error carried a linear part
       of 0.10 pitch at x = 1.50 on fast_hot toward the centre, and the
       ratio_divider bench on fast_hot gave a log-ratio gain of 0.969 at
       0.3 uA of sum and 0.980 at 1 uA (0.989 and 0.994 at typical). Each
       1% of gain moves the reading 0.036 pitch at x = 2.00.
     - See the next entry.
   * - divider loop device length
     - At 555/0.18 the input gates sat only 0.10 to 0.25 V above the
       floor on ff at 105 C (0.05 to 1 uA of sum), and the same-gate
       cascode held the B drain 58 mV (1.8 U_T) above it at 0.3 uA
       against 71 mV for A, so the drain term of the subthreshold current
       differed between the inputs. A block probe of the divider on
       fast_hot ruled out the junction areas (gain unchanged without
       them), cascode bodies tied to their sources (0.959 at 0.3 uA),
       full-width cascodes (0.990, with five times the cascode gate area
       on each input node) and 0.36 um on the inputs alone (0.942).
     - Every loop device is two 400/0.25 units, 200 um^2 as before. The
       gain on fast_hot is 0.990 at 0.3 uA and 0.991 at 1 uA. The peak
       bench reads peak_error_030 0.104, 0.095 and 0.139 and
       peak_centre_200 0.052, 0.051 and 0.102, and settling reads 4.97 us.
       The gain rises to 1.02 at 14 uA on slow_cold, and shift reads
       0.046 pitch at typical (0.034 at 555/0.18). L = 0.5 at the same
       area rose to 1.04 there, and a 20 kohm floor to offset it lifted
       the inputs to 1.13 V at 14 uA on slow_cold.
   * - mismatch, attempt 3
     - End amplifier pairs of 32/6 (192 um^2) on the circuit of attempt 2
       read 0.529 mV sigma in offset_end and 0.336 pitch in the mismatch
       row, but the larger gate on the line end lowered the line-end pole
       and loop_end read 46.5 deg on fast_hot and 46.2 deg at ff, 1.62 V,
       105 C. The nulling resistor at 80 kohm gave 39.6 deg there and at
       120 kohm the loop crossed again on slow_cold (12.2 deg).
     - Not merged. The pairs stay at 24/4, loop_end keeps 56.7 deg, and the
       mismatch row stays pending at 0.387 pitch with three attempts on
       file (the mismatch budget, section 3).
   * - unit-current loop at the crossings
     - After the op amps took 128/4 input pairs and 0.25 pF lead
       capacitors, make crossings read loop_reference at 43.1 deg (ss, RC
       low) and 43.9 deg (ff, 1.98 V, -40 C) and loop_output at 42.5 deg
       (ss, RC low). Smaller lead capacitors on the output resistors (0.24
       and 0.34 pF) raised loop_reference to 48.7 deg but left loop_output
       at 22 deg on ff at 1.98 V, a larger Miller capacitor cut
       loop_reference to 35 deg, and a resistor in series with the 20 pF
       integrator lost the operating point on slow_cold. R in series with
       op amp 1's input instead of R/2 gave 56.9 deg, but the slower unit
       loop took settling on slow_cold from 4.97 to 5.19 us in the
       sign-off run of the clean clone (5.13 us with 3R/4).
     - Each op amp runs at twice the current (8 uA tail, 16 uA output),
       with R/2 in series as before: loop_reference 52.4 deg and
       loop_output 61.9 deg at the least crossing, settling 4.97 us and
       start-up 13.7 us on slow_cold.
   * - model block run, ringing
     - With ideal current sinks on the cathodes and no photodiode
       capacitance, and then with it under the trapezoidal rule, the end
       currents of the first block run alternated from one time step to
       the next by about 0.1% (the copies of a lit pixel by 1%) on
       slow_cold, and a spot pattern never met the 0.2% drift check.
     - 0.5 pF on every cathode, as the photodiode has, and Gear
       integration in that run.
   * - model fit, clamp current
     - The difference port of a pixel below the mean carries the clamp's
       share of the mean as well as the pixel's copy. Fitted on every
       pattern, with flat arrays and a 20 uA spot, the front fit read
       end_ratio -0.23 at typical and -0.63 on slow_cold, where the line
       splits single pixels within 0.0005 of the ideal weights, and the
       model missed the transistors by 0.177 pitch at typical.
     - The conveyor is fitted on copies above 1.5 times the pattern's mean
       and at most 5 uA, and the front fit leaves out flat arrays and
       patterns above 2 uA (the line's headroom compresses them on
       slow_cold). The model then agrees within 0.0073, 0.0080 and 0.0234
       pitch, and its error on the unfitted patterns is printed.
   * - model fit, divider at small sums
     - On fast_hot the divider read a ratio of 0.43 for 0.5 at 0.05 uA of
       input sum, where its leakage at 105 C takes over, and the divider
       fit with those points left an rms of 0.019 in ratio.
     - The divider run starts at 0.15 uA of sum (rms 0.0008 on fast_hot).
   * - model dc sweep
     - A dc sweep of the model in 0.25 pitch steps at the default relative
       tolerance stopped up to 0.4 mV off on V(vout), 0.007 pitch; the
       transient staircase and op were exact.
     - The model's dc decks set reltol = 1e-6.
   * - offset servo, loop break
     - Broken at end A's reference, the servo loop read 4 dB and -180 deg
       at DC (loop_servo, typical). V_END takes the servo's output current
       through its own 240 kohm, end B follows V_END, and the break turned
       that path into a second loop.
     - The loop is broken at both gates of the servo's output pair.
   * - offset servo, output stage
     - A PMOS output pair sat above the input stage's diode node, which
       reaches 1.8 V on fast_hot, starved its tail, and left the loop at
       -20 dB (loop_servo, fast_hot). Its positive bound also fell to
       -1.2 mV at typical.
     - NMOS output pair with a PMOS and an NMOS mirror into the correction
       node.
   * - offset servo, loads
     - With W/L = 15 low-threshold loads the loads' Vsg fell to 44 mV on
       fast_hot, below saturation, and the first stage's gain fell to 11.
       Cascodes on the pair, with its well on the common source, left it
       in triode on slow_cold, where V_END is 1.07 V (loop gain 8 dB), and
       at power-up their middle nodes floated up to 3 V and threw 70 mV
       into the inputs when they came down at release.
     - Three 30/20 low-threshold units a side. Without cascodes the loop
       had 16 to 19 dB at 0.1 Hz and left the ends 0.148 mV sigma apart;
       with the pair on the substrate, low-threshold 50/2 cascodes on
       V_END give 26 to 37 dB (loop_servo, three corners).
   * - offset servo, models
     - nfet_01v8 of 0.42/20 gave NaN on ss, and the kit's models end at
       L = 20 um.
     - 0.5 um wide units, long devices as series stacks.
   * - offset servo in the front end, power-up
     - In the start-up bench the servo's common source was coupled up with
       V_END during the ramp and its 100 nA tail took 30 us to pull it
       back; an nfet reset could not close near vdd; the 4 pF integrator
       took 100 us to charge; the diode node's 6.6 pF against the
       integrator's 14.5 pF turned the stage's slow common-mode settling
       into a 3 mV correction; the precharge drew the gates' charge from
       V_END; the switches' charge at release moved the gates and well by
       0.1 to 0.2 V, which the inputs drew back from the line ends. Each
       was mended in turn (400 nA tail, pfet resets, balance capacitor,
       source-resistor bypass, precharge buffer, dummies, series
       switches), and start-up read 13.57 us at typical and 12.93 us on
       fast_hot, but 23.7 us on slow_cold and 12.97 to 23.4 us at the six
       crossings, three above 20 us.
     - The three rows below.
   * - offset servo precharge at 1.07 V
     - On slow_cold the nfet precharge switches, with their gates at
       1.62 V, stayed open at V_END of 1.07 V. Regular pfet halves stayed
       open too, with 1.04 V of gate drive and 0.55 V of back bias from
       their n-well on vdd. Regular pfets in their own n-wells moved the
       gates by 0.2 V at release (start-up 22.2 us at typical).
     - Low-threshold pfet halves with their n-well on the precharge; the
       inputs then sat at the precharge through the hold.
   * - offset servo pair well
     - With the pair's well on its common source the gates rode on the
       well. The common source settled for 10 us after the ramp on its
       400 nA tail, pulled the precharge buffer 20 to 30 mV low, and at
       release the inputs drew that back from both line ends through
       1 Mohm (the reading dipped to 1.79 at x = 2.00 and start-up read
       25.1 us on slow_cold). 2 pF on each input only slowed the
       recovery (30.1 us), and inputs left on the line ends through the
       hold, shorted together, drew 250 nA from each end and broke the
       reading during the hold.
     - The pair sits on the substrate, and the buffer charges its gates
       during the hold. Start-up 15.2 us typical, 16.9 us slow_cold,
       15.0 us fast_hot (startup, three corners).
   * - offset servo correction into V_END
     - The correction entered as a current into 62.5 kohm on end A's own
       reference. On every step end A's input gate kicked that reference
       alone, while a shared V_END turns both ends' kicks into a common
       move. Settling on slow_cold read 5.45 us against 4.97 us without
       the servo, and the correction moved by 0.10 to 0.19 mV a step
       (0.013 to 0.025 pitch) even with 10 pF from the correction node to
       V_END. A matching 62.5 kohm and 10 pF on end B's reference did not
       help (5.43 us, against 5.09 us with the correction disconnected).
     - The correction is a current into end A's first-stage output (31 to
       51 uV per nA), both ends keep the shared V_END, and the servo's
       excursion fell to 0.008 pitch.
   * - offset servo output tail switched off
     - With the output pair's tail switched off during the hold, its source
       mirror turned on before its sink mirror at release and the
       correction swung by 30 nA, 0.16 pitch at typical.
     - The tail stays on; the integrator reset onto the diode node keeps
       the correction within about 1 nA of zero during the hold.
   * - core LVS, subtractor in halves
     - The first sign-off run of the core drawn with 2/4 halves stopped LVS,
       extraction and the mean-gain row before any comparison, on
       xmo10a: the schematic's columns ran together as "diff10mean" for
       the two-digit outputs, so those halves had three nodes. DRC passed
       on that run.
     - Every instance line of circuits/subtractor.spice has its nodes
       apart. The next run of signoff/core.toml passed DRC, LVS (177
       devices, 21 ports) and mean_gain at the three corners.
   * - op amp input range
     - A pfet_01v8 pair in place of the 128/4 low-threshold pair, 512/2
       units with the wells on their common source, put the source at
       1.58 V on slow_cold at 1.62 V with the inputs at 0.5 V, and 256/4
       units put it above vdd (scratch runs of one device at 4 uA).
     - The kit's pfet_01v8 threshold falls with L, so each side is four
       512/0.5 units. The source then sits at 1.44 V there with the wells
       on vdd, and the tail (256/1 from its own 32/1 diode) keeps 7.4 uA
       with 0.18 V.
   * - op amp stability, pair wells on st
     - With the 1024 um^2 pair in wells tied to its common source and the
       compensation of the low-threshold op amp, loop_output read 29 deg on
       slow_cold and 30 deg on fast_hot, and loop_reference -79 deg with
       three crossings near 5 MHz. A 100 pF test capacitor on mid brought
       fast_hot from -149 to 25 deg, so the gate-to-well capacitance was
       coupling st into mid, which all three op amps share.
     - Pair wells on vdd, Miller capacitor 28 x 28 um with a 30 um nulling
       resistor, lead capacitor 12 x 12 um, and a 10 pF bypass on mid.
       Larger Miller capacitors (up to 56 x 56 um) made the output loops
       worse, because the slower op amps brought the unit-current loop
       close to ringing.
   * - loop_reference operating point
     - The bench set the tail gate near 0.52 V for Newton, which is 70 mV
       low on slow_cold. There every point at share 0.1 went through gmin
       and source stepping to the transient fallback.
     - Before each point the loop is opened and the tail gate held on a
       replica of the tail device, and the closed-loop solve starts from
       that voltage. No point on typical, slow_cold or fast_hot falls back.
   * - difference node at k = 4/3
     - With three 8/4 units under 16/1 low-threshold units the rectifier's
       larger current pulled the difference node to 0.13 V at 10 uA,
       width 2.00, on slow_cold, and the upper device kept 20 mV of V_DS
       (65 mV at k = 2).
     - Lower devices of 32/1 (the same area) lower the stack by 50 mV and
       restore 65 mV.
   * - divider floor at k = 4/3
     - The floor scaled with the input sum (8 kohm times 22.5 uA plus the
       sum) left the shift at 0.051 pitch at typical, with the reading
       moving away from the centre at 10 uA. The output pair now runs at
       2/3 of its former current density, so the floor no longer
       compensated the same inversion level. 7 kohm read 0.058, 9 kohm
       0.044 and 10 kohm 0.038.
     - 10 kohm times (18 uA plus the sum), 0.18 to 0.39 V, shift 0.038.
       The line ends still regulate within 0.1 mV at 10 uA, width 2.00,
       on slow_cold.
   * - settling at k = 4/3
     - A dark pixel's surplus mean current grew to 1.5 times its former
       value, beyond the 45 nA that the clamp rail sinks, so the dark
       difference nodes rose to vdd again and settling on slow_cold took
       5.65 us.
     - The rail sinks about 68 nA (0.63/16.8 units), 5.25 us, and a 10 pF
       bypass on mid brings it to 4.95 us. A 20 pF bypass settled in
       4.91 us but took start-up on slow_cold to 20.4 us, and 10 pF from
       mid to vref with 10 pF to vss took it to 25.6 us.
   * - op amp loads of lower transconductance
     - Loads of 16/8 with a 64/8 driver cut the op amp offset from 0.50 to
       0.41 mV sigma (30 samples), but the mirror pole fell, loop_output
       read 44.7 deg at ff, 1.62 V, 105 C and loop_reference found no
       operating point there.
     - Not taken. The loads stay 32/4 with a 128/4 driver (0.50 mV).
   * - model bench, back-half run
     - With 300 um^2 loop devices the divider's input node at 40 nA (sum
       0.4 uA, share 0.1) still moved after its 20 us dwell, and the bench
       stopped at typical.
     - The 60 us dwell applies below 60 nA on an input.
   * - settling margin, attempts 1 to 3
     - Settling on slow_cold read 4.95 us with 50 nA of keep-alive at
       k = 4/3 (aim 4.5 us), because the dark pixels' chains turn on and
       off slowly at that current. Attempt 1, 100 nA: 4.81 us with the
       servo. Attempt 2, 200 nA: 4.67 us. Attempt 3, 400 nA: 4.49 us, but
       shift read 0.0585 pitch, the width-0.30 error 0.155 pitch on
       fast_hot and model_agreement 0.056 (sign-off run of the servo
       branch). From 100 nA on the model bench also missed 0.03 at
       typical or slow_cold.
     - 50 nA kept (4.97 us with the servo); the 4.5 us aim is not met.
   * - model agreement on fast_hot, attempts 1 to 3
     - After the divider of 300 um^2, k = 4/3 and the op amps of 1024 um^2
       the model bench on fast_hot read 0.039 pitch, an S-shaped
       difference near 1% of log-ratio gain (model low at x = 3.5, high at
       11.5). Attempt 1, the back-half run cut back to 10 uA of sum:
       0.048. Attempt 2, the offset servo's output disconnected: 0.040,
       so the servo is not the cause. Attempt 3, keep-alive of 50, 100
       and 200 nA: 0.039, 0.038 and 0.044 on fast_hot.
     - Open, listed in signoff/pending with its best figure.
   * - edge settling, attempts 1 to 3
     - Steps of 5.00 to 1.00 and 10.00 to 14.00 pitch took 5.55 and
       5.53 us on slow_cold at k = 4/3. A clamp rail of about 90 nA in
       place of 45 nA took 5.41 and 5.33 us at an earlier state,
       100 nA of keep-alive 5.49 and 5.41 us, 200 nA 5.37 and 5.27 us and
       400 nA 5.19 and 5.09 us, which costs the shift and model rows.
       After the rectifiers have settled the reading follows the divider's
       B input node, whose time constant is C n U_T / I_B with about
       2.1 pF at I_B near 64 nA (0.85 to 1.25 us), and a 0.04 pitch
       band at x = 1.00 needs about 3.6 of them.
     - Open, listed in signoff/pending with its best figure.

   * - unit-current loop at op amp 1's output
     - loop_reference broke the loop between op amp 1's output and the
       divider's tail gate with the 20 pF integrator on the op amp side,
       so the local loop through it stayed closed inside the figure
       (51.0 deg). Broken with the integrator on the far side, the loop
       read 12.1, 19.3 and 4.0 deg at typical, slow_cold and fast_hot and
       3.5 deg at ff, 1.62 V, 105 C, crossing near 5 MHz. There the
       integrator is a short, and op amp 1 follows it with feedback near
       0.8 into its own 1024 um^2 input gate, while its 128/4 driver and
       28 x 28 um Miller capacitor were set for op amps 2 and 3. A 10 nA,
       100 ns pulse into sum left the tail ringing for microseconds on
       fast_hot. A 48 x 48 um Miller capacitor alone gave 58 deg there but
       slowed op amp 1, so the outer loop fell to 43.5 deg at ss, 1.62 V,
       -40 C with passives low and settling on slow_cold read 5.01 us. A
       10 to 40 kohm resistor in series with the integrator raised the
       outer loop to 70 to 85 deg but put a pole into the local feedback
       and lowered its margin further.
     - loop_reference reads both breaks and gives the lesser. Op amp 1
       takes its own output stage and compensation as instance
       parameters: a 64/2 driver (the same W/L, a quarter of the gate on
       d2), 36 x 36 um and 40 um of nulling resistor. The whole loop then
       reads 52.7 deg or more at the three corners and 51.0 deg or more
       at the crossings, the outer loop 50.0 and 47.1 deg, and the pulse
       dies within 200 ns. Settling on slow_cold reads 4.99 us, start-up
       17.7 us.
   * - peak bench, fallback operating point
     - With op amp 1's own output stage, the transient's operating point
       of the peak bench at slow_cold, width 1.00, failed Newton, gmin and
       source stepping and came from ngspice's pseudo-transient of 10 us.
       The offset servo was then short of its state, and x = 1.50 to 4.00
       read up to 0.009 pitch low, which set the width-1.00 figure at
       0.060 pitch. The same deck with the commands after its transient
       cut away converged by gmin stepping, so the failure follows the
       deck's text rather than the circuit.
     - The peak bench runs the pseudo-transient for 600 us, and the same
       case reads within 0.0014 pitch of the former circuit over
       x = 1.50 to 4.50 (0.0555 pitch worst).
   * - start-up away from x = 2.00
     - The start-up bench held its spot at x = 2.00 alone, where the
       reading came within 0.15 pitch in 17.7 us on slow_cold. Run at
       x = 1.50, 2.00, 7.30, 12.00 and 13.50, it took 17.8, 17.7, 24.1,
       25.9 and 26.3 us on slow_cold, and up to 23.8 us at typical and
       21.7 us on fast_hot. The op amps' pair gates lifted mid with the
       supply ramp to 0.69 V, and mid came back through 200 kohm with
       10 pF over a time constant near 3.6 us. With mid held by an ideal
       source x = 13.50 still took 20.0 us: while the op amps lack
       headroom the unit-current loop is open, and the current that
       R/2 + R/2 feeds into sum charged op amp 1's integrator to
       tail - sum = -0.16 V against +0.09 V settled. Op amp 1 then slewed
       it back at about 60 mV/us with both outputs at the bottom, and the
       reading overshot. Mid's divider at 100 kohm with 10 pF read 19.7
       and 19.8 us at x = 12.00 and 13.50 and settling 5.05 us; at
       50 kohm with 10, 15 and 20 pF, 20.6 to 20.9, 20.4 to 20.8 and 18.9
       to 20.5 us (slow_cold).
     - Mid's divider at 50 kohm with 20 pF (settling 4.95 us), and
       spot_wake, which shorts the integrator through a 100/0.35
       low-threshold pfet until a replica of an op amp input stage on mid
       conducts. The bench runs all five positions: 17.5 us on slow_cold,
       15.2 us at typical and 14.7 us on fast_hot. A 4/0.5 switch let the
       integrator reach -0.16 V as before.
