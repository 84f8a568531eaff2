* ---------------------------------------------------------------------------
* scale.spice  matched resistor network for the reference and outputs
* ---------------------------------------------------------------------------
* Six equal resistors R = 400 kOhm, each four series res_high_po units
* (w = 1.41 um, l = 433 um, 100 kOhm at 27 C). Units of one resistor are
* separate instances, so each resistor draws its own mismatch. Two more
* units form R/2 in series with op amp 1's input. The two resistors of mid
* are R/4 each, four units of four times the width, so that mid recovers
* quickly after power-up (below); they match each other alone.
.subckt spot_scale vref mid fb out fb2 out2 sum tail vss

* vref to mid, R/4
xvref_mid_1  vref         vref_mid_a   vss sky130_fd_pr__res_high_po w=5.73 l=433
xvref_mid_2  vref_mid_a   vref_mid_b   vss sky130_fd_pr__res_high_po w=5.73 l=433
xvref_mid_3  vref_mid_b   vref_mid_c   vss sky130_fd_pr__res_high_po w=5.73 l=433
xvref_mid_4  vref_mid_c   mid          vss sky130_fd_pr__res_high_po w=5.73 l=433

* mid to vss, R/4
xmid_vss_1   mid          mid_vss_a    vss sky130_fd_pr__res_high_po w=5.73 l=433
xmid_vss_2   mid_vss_a    mid_vss_b    vss sky130_fd_pr__res_high_po w=5.73 l=433
xmid_vss_3   mid_vss_b    mid_vss_c    vss sky130_fd_pr__res_high_po w=5.73 l=433
xmid_vss_4   mid_vss_c    vss          vss sky130_fd_pr__res_high_po w=5.73 l=433

* vref to fb
xvref_fb_1   vref         vref_fb_a    vss sky130_fd_pr__res_high_po w=1.41 l=433
xvref_fb_2   vref_fb_a    vref_fb_b    vss sky130_fd_pr__res_high_po w=1.41 l=433
xvref_fb_3   vref_fb_b    vref_fb_c    vss sky130_fd_pr__res_high_po w=1.41 l=433
xvref_fb_4   vref_fb_c    fb           vss sky130_fd_pr__res_high_po w=1.41 l=433

* out to fb
xout_fb_1    out          out_fb_a     vss sky130_fd_pr__res_high_po w=1.41 l=433
xout_fb_2    out_fb_a     out_fb_b     vss sky130_fd_pr__res_high_po w=1.41 l=433
xout_fb_3    out_fb_b     out_fb_c     vss sky130_fd_pr__res_high_po w=1.41 l=433
xout_fb_4    out_fb_c     fb           vss sky130_fd_pr__res_high_po w=1.41 l=433

* vref to fb2
xvref_fb2_1  vref         vref_fb2_a   vss sky130_fd_pr__res_high_po w=1.41 l=433
xvref_fb2_2  vref_fb2_a   vref_fb2_b   vss sky130_fd_pr__res_high_po w=1.41 l=433
xvref_fb2_3  vref_fb2_b   vref_fb2_c   vss sky130_fd_pr__res_high_po w=1.41 l=433
xvref_fb2_4  vref_fb2_c   fb2          vss sky130_fd_pr__res_high_po w=1.41 l=433

* out2 to fb2
xout2_fb2_1  out2         out2_fb2_a   vss sky130_fd_pr__res_high_po w=1.41 l=433
xout2_fb2_2  out2_fb2_a   out2_fb2_b   vss sky130_fd_pr__res_high_po w=1.41 l=433
xout2_fb2_3  out2_fb2_b   out2_fb2_c   vss sky130_fd_pr__res_high_po w=1.41 l=433
xout2_fb2_4  out2_fb2_c   fb2          vss sky130_fd_pr__res_high_po w=1.41 l=433

* out to sum
xout_sum_1   out          out_sum_a    vss sky130_fd_pr__res_high_po w=1.41 l=433
xout_sum_2   out_sum_a    out_sum_b    vss sky130_fd_pr__res_high_po w=1.41 l=433
xout_sum_3   out_sum_b    out_sum_c    vss sky130_fd_pr__res_high_po w=1.41 l=433
xout_sum_4   out_sum_c    average      vss sky130_fd_pr__res_high_po w=1.41 l=433

* out2 to sum
xout2_sum_1  out2         out2_sum_a   vss sky130_fd_pr__res_high_po w=1.41 l=433
xout2_sum_2  out2_sum_a   out2_sum_b   vss sky130_fd_pr__res_high_po w=1.41 l=433
xout2_sum_3  out2_sum_b   out2_sum_c   vss sky130_fd_pr__res_high_po w=1.41 l=433
xout2_sum_4  out2_sum_c   average      vss sky130_fd_pr__res_high_po w=1.41 l=433

* average to sum, R/2 in series with op amp 1's input
xaverage_1   average      average_a    vss sky130_fd_pr__res_high_po w=1.41 l=433
xaverage_2   average_a    sum          vss sky130_fd_pr__res_high_po w=1.41 l=433

* Lead capacitors across the two feedback resistors. The resistor
* parasitics, the divider drain and the op amp gate leave about 0.4 pF on
* fb and fb2, which puts a pole near 2 MHz into each output loop and left
* about 20 deg of margin. 0.5 pF across R from the output cancels it.
xcf   out   fb   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcf2  out2  fb2  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* unit-current servo
* Op amp 1 integrates on this capacitor through R/2 + R/2, so the loop
* crosses over near gm/(2*Ci) of the divider tail, about 0.2 MHz. Without
* the series R/2 it crossed near 0.4 MHz, where the lead capacitors' pole
* (R*Cf, 0.8 MHz) left 38 deg of margin. Above about 1 MHz the capacitor
* is a short and closes a loop of op amp 1 alone through its input gate,
* which crosses over near 4.5 MHz and rests on op amp 1's own compensation.
xci  tail  sum  sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* mid bypass, 20 pF, and mid's divider at 50 kohm
* The three op amps' 1024 um^2 input pairs couple their common sources
* into mid, which all three share. Without a bypass settling on slow_cold
* took 5.25 us with Ci at 25 pF. The pairs' gate-to-well capacitance also
* lifts mid with the supply ramp, to 0.69 V on slow_cold with 10 pF on
* 200 kohm, and mid then settled with a time constant near 3.6 us: at
* 20 us it was still 11 mV high and the reading at x = 12.00 0.94 pitch
* low. On 50 kohm with 20 pF mid peaks at 0.56 V and is within 1 mV by
* 14.4 us, and settling reads 4.95 us (10 pF on 100 kohm read 5.05 us).
* The divider draws 5 uA from V_REF.
xcmid mid  vss  sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends
