==========================
elevon-spot behavioural model
==========================

1 Design
========

model/spot_front.va is a continuous-time Verilog-A model of the whole front
end for OpenVAF. It has the pins of spot_front, so every bench deck that
drives spot_front through benches/harness.spice can run it in place of the
transistors. It follows the signal path of the circuit: each pixel current
is copied at the conveyor gain, the mean of the copies is removed at the
subtractor gain, the rectifier passes the positive part with a soft knee and
a leakage, the line splits each tap current between its ends by resistor
ratio, the divider forms the ratio of the end currents with a fitted
log-ratio gain, and the output stage scales the ratio to V_REF. One
first-order lag, whose time constant follows the smaller end current, gives
the settling.

The parameters are fitted at each corner from short runs of the blocks,
made through signoff by the model bench on the same netlists as every other
row (the core extracted). No parameter is typed in by hand.

The line-end offset servo has no term of its own. The model has no
mismatch, and without mismatch the servo only nulls the small systematic
difference between the two line ends. The front-half block run holds the
servo with both line ends, so the fitted end_offset already carries that
difference. The servo's slow settling after power-up matters only with
mismatch, and the datasheet states it from a transistor run of the worst
mismatch sample.

2 Equations
===========

Pixel k (0 to 15) is held at the conveyor input voltage through a small
sense resistance, which gives the photocurrent that the pixel draws.

.. math::

   I_k = (V_{pd} - V(pd_k)) / r_{sense}

   c_k = a_{copy} I_k + i_{copy}

   m = g_{mean}\,r_{mean} \frac{1}{16} \sum_j c_j

   t_k = g_{rect}\,\kappa \ln\left(1 + e^{(c_k - m)/\kappa}\right) + i_{leak}

The line of 16 taps has a half segment at each end and an input resistance
at each end conveyor, expressed as a fraction ρ of one segment. A voltage
difference between the ends drives a current i_end from end A to end B.

.. math::

   w_k = \frac{k + 0.5 + \rho}{16 + 2\rho}

   I_B = \sum_k w_k t_k + i_{end}, \qquad I_A = \sum_k (1 - w_k) t_k - i_{end}

The divider and op amps give the output. The log-ratio gain γ depends on
the input sum through a quadratic in its logarithm, so that it can fall off
at both ends of the range, and θ is the divider's ratio offset.

.. math::

   S = I_A + I_B, \qquad u = \ln(S / 1\,\mu A), \qquad
   \gamma = \gamma_0 + \gamma_1 u + \gamma_2 u^2

   \rho_{out} = e^{\theta} (I_B / I_A)^{\gamma}, \qquad
   p = \rho_{out} / (1 + \rho_{out})

   V_{target} = V(vref) (g_{out}\,p + v_{off})

The output follows V_target through one lag.

.. math::

   \tau = q_{settle} / \min(I_A, I_B) + \tau_0, \qquad
   \tau \frac{dV(vout)}{dt} + V(vout) = V_{target}

The reading is x_est = 16·V(vout)/V(vref) − 0.5, as for the transistors.
I_A and I_B are kept above 1 pA inside the model so that a dark end does
not divide by zero.

3 Parameters and the runs that give them
=========================================

Each parameter below has the name it carries in the Verilog-A and in the
model bench's figures, and comes from one block run at the corner.

.. list-table::
   :header-rows: 1
   :widths: 18 36 24 22

   * - Name
     - Meaning
     - Block run
     - Fit
   * - pd_voltage
     - conveyor input (cathode) voltage, V
     - conveyor
     - mean of V(pd) over the run
   * - copy_gain
     - diff copy per photocurrent (about 1/k)
     - conveyor
     - slope of I(diff) against I_pd, 0.05 to 5 uA
   * - copy_offset
     - diff copy at zero light (keep-alive), A
     - conveyor
     - intercept of the same line
   * - mean_copy_ratio
     - mean-bus copy over diff copy (r_mean)
     - conveyor
     - slope of I(mean) over slope of I(diff)
   * - mean_gain
     - subtractor output per mean of the mean-bus copies (g_mean)
     - conveyors, core, line ends and divider inputs
     - with the next five, from the end currents of every pattern
   * - rect_gain, rect_knee, rect_leak
     - rectifier slope, knee κ (A) and leakage per tap (A)
     - same run
     - with mean_gain
   * - end_ratio
     - end conveyor input resistance over one segment (ρ)
     - same run
     - with mean_gain
   * - end_offset
     - current from end A to end B (i_end), A
     - same run
     - with mean_gain
   * - ratio_gain, ratio_gain_slope, ratio_gain_curvature
     - γ0, γ1 and γ2 of the divider log-ratio gain
     - divider, op amps and scale, end currents from sources
     - least squares on V(vout)/V(vref) over ratio and sum
   * - ratio_offset
     - θ, the divider ratio offset
     - same run
     - with γ0, γ1 and γ2
   * - output_scale, output_offset
     - g_out and v_off of the output stage
     - same run
     - with γ0, γ1, γ2 and θ
   * - settle_charge, settle_floor
     - q_settle (A s) and τ0 (s)
     - divider, op amps and scale, step of I_B at two sums
     - τ = (t90 − t10)/ln 9 of each step, then a straight line in 1/min(I_A, I_B)

The block runs are decks written by the model bench. They include
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, drive the inputs from ideal sources
through staircases, and keep the neighbouring blocks in place where they set
a node's voltage.

The first run holds the 16 conveyors with the photodiode capacitance on
each cathode, the core, both line ends and the divider's inputs. Its pixel
currents come from sinks on the cathodes, and zero-volt sources read every
difference-port current, every mean-bus copy and the two end currents. It
runs with Gear integration, because under the trapezoidal rule the copies
of a fully lit pixel alternate by about 1% from one time step to the next
on slow_cold. Its patterns are one pixel lit at a time, one pixel swept
through the mean of the others, 15 of the 16 pixels lit equally (which
separates mean_gain from rect_gain, since the lit taps then carry 1/16 of
their copies at unit mean gain), flat arrays, and Gaussian spots of widths
0.30 to 2.00 at 0.1 to 20 uA. Each pattern dwells 60 us (120 us when no
pixel exceeds 0.2 uA), and a pattern whose end currents still move by more
than 0.2% in the last 3 us stops the bench.

Two kinds of pattern are run but not fitted, and the model's error on them
is printed as unfitted_split_pitch. Flat arrays put every rectifier at its
knee, where the clamp of a pixel below the mean shares the difference node,
and patterns above 2 uA reach the line's headroom on slow_cold. The
difference port of a pixel below the mean carries its clamp current as well
as its copy, so the conveyor is fitted only on copies above 1.5 times the
pattern's mean and at most 5 uA.

The second run holds the divider, the three op amps and the scale network,
with the end currents from sources over ratios 0.03 to 0.97 and sums of
0.15 to 20 uA. Below 0.15 uA of sum the divider's leakage at 105 C takes
over (a ratio of 0.5 read 0.43 at 0.05 uA on fast_hot), which the model
does not hold. The third run is the same circuit with steps of I_B between
shares of 0.25 and 0.75 at sums of 0.15 and 1.5 uA.

4 Model bench
=============

The model bench is one command bench in signoff/spot.toml. Its cell list
holds every leaf block, so that its transistor sweep runs the same netlist
as the peak rows. At each corner it makes the block runs, fits the
parameters (scripts/model_fit.tcl, whose procedures carry their own tests),
compiles model/spot_front.va once with OpenVAF for a generic CPU, runs the
width-1.00 and width-2.00 position staircases on the model and the
width-1.00 staircase on the transistors, and prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - agreement_pitch
     - largest |x_est(model) − x_est(transistors)| over the width-1.00 sweep, which steps x from 1.50 to 13.50 like every static sweep
   * - error_w200_pitch
     - largest |x_est(model) − x|, width 2.00, x from 2.50 to 12.50
   * - unfitted_split_pitch
     - largest reading error of the model's end split on the patterns left out of the fit
   * - mean_path_gain
     - mean_gain times mean_copy_ratio, held by the project's row model_mean_gain
   * - each parameter of section 3
     - the fitted value

It exits non-zero when a simulation, the compile or a fit fails, and then
prints no figure.

The figures and fitted parameters of the three corners are listed in the
datasheet (section 8). On the circuit as signed off the model agrees with
the transistors within 0.0073, 0.0080 and 0.0234 pitch at typical,
slow_cold and fast_hot.

5 Rows and fault
================

The locked rows model_agreement (at most 0.03 pitch, every corner) and
model_stretch (printed) judge the model. The project adds one row of its own,
model_mean_gain, which holds the fitted mean_gain times mean_copy_ratio
(printed as mean_path_gain) between 0.97 and 1.03 at typical. The planted
model fault is a patch of circuits/conveyor.spice that leaves out the second
unit of the mean-bus copy, which moves mean_copy_ratio to about 0.5, far
outside that row, while the transistor rows of the peak bench see only a
weaker mean subtraction.

6 Long records
==============

Records too long for CI run the model with the fitted parameters of each
corner (make records, which first runs the model bench at the three
corners) and are written to doc/records.rst with the parameter files that
made them: the transfer at 0.01 pitch for widths 0.20 to 3.00 and light
levels 0.1 to 20 uA, and the error against width at each corner. Light
levels above 2 uA and flat arrays lie outside the fitted patterns (section
3), so the records there are the model's extrapolation.
