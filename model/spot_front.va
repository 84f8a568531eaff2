// ---------------------------------------------------------------------------
// spot_front.va  behavioural model of the elevon-spot front end
// ---------------------------------------------------------------------------

`include "disciplines.vams"

// pixel sense and conveyor copy
`define PIXEL(pin, copy) \
    I(pin, vss) <+ (V(pin, vss) - pd_voltage) / sense_resistance; \
    copy = copy_gain * (pd_voltage - V(pin, vss)) / sense_resistance + copy_offset;

// rectifier and line tap
`define TAP(copy, k) \
    tap = rect_gain * rect_knee * softplus((copy - mean) / rect_knee) + rect_leak; \
    weight = (k + 0.5 + end_ratio) / (16 + 2 * end_ratio); \
    end_b = end_b + weight * tap; \
    end_a = end_a + (1 - weight) * tap;

module spot_front_model(pd0, pd1, pd2, pd3, pd4, pd5, pd6, pd7, pd8, pd9,
                        pd10, pd11, pd12, pd13, pd14, pd15,
                        vref, ibias, vout, vdd, vss);

inout pd0, pd1, pd2, pd3, pd4, pd5, pd6, pd7, pd8, pd9;
inout pd10, pd11, pd12, pd13, pd14, pd15;
inout vref, ibias, vout, vdd, vss;
electrical pd0, pd1, pd2, pd3, pd4, pd5, pd6, pd7, pd8, pd9;
electrical pd10, pd11, pd12, pd13, pd14, pd15;
electrical vref, ibias, vout, vdd, vss;
electrical settled;

// ---------------------------------------------------------------------------
// Parameters
// ---------------------------------------------------------------------------

parameter real pd_voltage           = 0.5;
parameter real copy_gain            = 0.25;
parameter real copy_offset          = 0;
parameter real mean_copy_ratio      = 1;
parameter real mean_gain            = 1;
parameter real rect_gain            = 1;
parameter real rect_knee            = 1e-9  from (0:inf);
parameter real rect_leak            = 0;
parameter real end_ratio            = 0     from (-0.5:inf);
parameter real end_offset           = 0;
parameter real ratio_gain           = 1;
parameter real ratio_gain_slope     = 0;
parameter real ratio_gain_curvature = 0;
parameter real ratio_offset         = 0;
parameter real output_scale         = 1;
parameter real output_offset        = 0;
parameter real settle_charge        = 3e-14 from [0:inf);
parameter real settle_floor         = 1e-7  from (0:inf);

// fixed values
localparam real sense_resistance = 1e3;     // pd pin to the held cathode
localparam real end_floor        = 1e-12;   // keeps a dark end off zero
localparam real unit_sum         = 1e-6;    // reference of the log-ratio gain
localparam real bias_resistance  = 1e5;     // 5 uA at 0.5 V on the bias pin

// The lag node holds a voltage, with the time constant set by a conductance
// against a fixed capacitance. 1 nF keeps its charge far above chgtol, so
// the truncation error control follows the lag.
localparam real lag_capacitance  = 1e-9;

// ---------------------------------------------------------------------------
// Functions
// ---------------------------------------------------------------------------

// ln(1 + e^z), never overflowing
analog function real softplus;
    input z;
    real z;
    begin
        if (z > 0)
            softplus = z + ln(1 + exp(-z));
        else
            softplus = ln(1 + exp(z));
    end
endfunction

// 1 / (1 + e^-z), never overflowing
analog function real logistic;
    input z;
    real z;
    begin
        if (z >= 0)
            logistic = 1 / (1 + exp(-z));
        else
            logistic = exp(z) / (1 + exp(z));
    end
endfunction

real copy0, copy1, copy2, copy3, copy4, copy5, copy6, copy7;
real copy8, copy9, copy10, copy11, copy12, copy13, copy14, copy15;
real mean, tap, weight, end_a, end_b;
real sum, log_sum, gamma, ratio, target, tau;

analog begin

    // supplies
    // vdd is left open, because the model carries no quiescent supply
    // current. The pixel currents and the bias sink return through vss, and
    // the output drives its load against vss.

    // bias pin load
    I(ibias, vss) <+ V(ibias, vss) / bias_resistance;

    // conveyors
    `PIXEL(pd0,  copy0)
    `PIXEL(pd1,  copy1)
    `PIXEL(pd2,  copy2)
    `PIXEL(pd3,  copy3)
    `PIXEL(pd4,  copy4)
    `PIXEL(pd5,  copy5)
    `PIXEL(pd6,  copy6)
    `PIXEL(pd7,  copy7)
    `PIXEL(pd8,  copy8)
    `PIXEL(pd9,  copy9)
    `PIXEL(pd10, copy10)
    `PIXEL(pd11, copy11)
    `PIXEL(pd12, copy12)
    `PIXEL(pd13, copy13)
    `PIXEL(pd14, copy14)
    `PIXEL(pd15, copy15)

    // subtractor mean
    mean = mean_gain * mean_copy_ratio
         * (copy0 + copy1 + copy2 + copy3 + copy4 + copy5 + copy6 + copy7
            + copy8 + copy9 + copy10 + copy11 + copy12 + copy13 + copy14
            + copy15) / 16;

    // rectifiers and line
    end_a = 0;
    end_b = 0;
    `TAP(copy0,  0)
    `TAP(copy1,  1)
    `TAP(copy2,  2)
    `TAP(copy3,  3)
    `TAP(copy4,  4)
    `TAP(copy5,  5)
    `TAP(copy6,  6)
    `TAP(copy7,  7)
    `TAP(copy8,  8)
    `TAP(copy9,  9)
    `TAP(copy10, 10)
    `TAP(copy11, 11)
    `TAP(copy12, 12)
    `TAP(copy13, 13)
    `TAP(copy14, 14)
    `TAP(copy15, 15)

    // line ends
    end_a = max(end_a - end_offset, end_floor);
    end_b = max(end_b + end_offset, end_floor);

    // divider
    sum = end_a + end_b;
    log_sum = ln(sum / unit_sum);
    gamma = ratio_gain + ratio_gain_slope * log_sum
          + ratio_gain_curvature * log_sum * log_sum;
    ratio = logistic(ratio_offset + gamma * ln(end_b / end_a));

    // output stage
    target = V(vref, vss) * (output_scale * ratio + output_offset);

    // settling lag
    tau = settle_charge / min(end_a, end_b) + settle_floor;
    I(settled) <+ lag_capacitance * ddt(V(settled));
    I(settled) <+ lag_capacitance * (V(settled) - target) / tau;
    V(vout, vss) <+ V(settled);

end

endmodule
