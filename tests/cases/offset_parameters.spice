* ---------------------------------------------------------------------------
* offset_parameters.spice  ideal model with four offsets, written by hand
* ---------------------------------------------------------------------------

.param pd_voltage           = 0.5
.param copy_gain            = 0.25
.param copy_offset          = 0
.param mean_copy_ratio      = 1
.param mean_gain            = 1
.param rect_gain            = 1
.param rect_knee            = 1e-9
.param rect_leak            = 1e-9
.param end_ratio            = 0
.param end_offset           = 1e-9
.param ratio_gain           = 1
.param ratio_gain_slope     = 0
.param ratio_gain_curvature = 0
.param ratio_offset         = 0.02
.param output_scale         = 0.99
.param output_offset        = 0
.param settle_charge        = 3e-14
.param settle_floor         = 1e-7
