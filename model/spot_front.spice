* ---------------------------------------------------------------------------
* spot_front.spice  spot_front on the compiled behavioural model
* ---------------------------------------------------------------------------

* Every model parameter takes the global .param of the same name, so the
* parameter file must be included ahead of this file. The deck loads
* build/model/spot_front.osdi with pre_osdi in its control block.

.subckt spot_front pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13
+ pd14 pd15 vref ibias vout vdd vss

nmodel pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ vref ibias vout vdd vss spot_front_model

.model spot_front_model spot_front_model
+ pd_voltage           = {pd_voltage}
+ copy_gain            = {copy_gain}
+ copy_offset          = {copy_offset}
+ mean_copy_ratio      = {mean_copy_ratio}
+ mean_gain            = {mean_gain}
+ rect_gain            = {rect_gain}
+ rect_knee            = {rect_knee}
+ rect_leak            = {rect_leak}
+ end_ratio            = {end_ratio}
+ end_offset           = {end_offset}
+ ratio_gain           = {ratio_gain}
+ ratio_gain_slope     = {ratio_gain_slope}
+ ratio_gain_curvature = {ratio_gain_curvature}
+ ratio_offset         = {ratio_offset}
+ output_scale         = {output_scale}
+ output_offset        = {output_offset}
+ settle_charge        = {settle_charge}
+ settle_floor         = {settle_floor}
.ends spot_front
