// =============================================================================
// parameters.svh  --  parameters of both biquads of the filter model
// =============================================================================

// The defaults are the unit counts of the corrected biquads (6.32 fF a unit)
// with ideal OTAs. Capacitances are in fF, gains linear, settling errors a
// share of the step.

`ifndef BIQUAD_PARAMETERS

// one biquad's set, for biquad_model
`define BIQUAD_PARAMETERS(biquad) \
    .CAP_A(biquad``_CAP_A), \
    .CAP_B(biquad``_CAP_B), \
    .CAP_C(biquad``_CAP_C), \
    .CAP_D(biquad``_CAP_D), \
    .CAP_E(biquad``_CAP_E), \
    .CAP_G(biquad``_CAP_G), \
    .SUM1(biquad``_SUM1), \
    .HOLD1(biquad``_HOLD1), \
    .SUM2(biquad``_SUM2), \
    .HOLD2(biquad``_HOLD2), \
    .GAIN1(biquad``_GAIN1), \
    .CUBIC1(biquad``_CUBIC1), \
    .SETTLE1(biquad``_SETTLE1), \
    .GAIN2(biquad``_GAIN2), \
    .CUBIC2(biquad``_CUBIC2), \
    .SETTLE2(biquad``_SETTLE2)

// the same set passed on under its own names
`define FILTER_PARAMETERS(biquad) \
    .biquad``_CAP_A(biquad``_CAP_A), \
    .biquad``_CAP_B(biquad``_CAP_B), \
    .biquad``_CAP_C(biquad``_CAP_C), \
    .biquad``_CAP_D(biquad``_CAP_D), \
    .biquad``_CAP_E(biquad``_CAP_E), \
    .biquad``_CAP_G(biquad``_CAP_G), \
    .biquad``_SUM1(biquad``_SUM1), \
    .biquad``_HOLD1(biquad``_HOLD1), \
    .biquad``_SUM2(biquad``_SUM2), \
    .biquad``_HOLD2(biquad``_HOLD2), \
    .biquad``_GAIN1(biquad``_GAIN1), \
    .biquad``_CUBIC1(biquad``_CUBIC1), \
    .biquad``_SETTLE1(biquad``_SETTLE1), \
    .biquad``_GAIN2(biquad``_GAIN2), \
    .biquad``_CUBIC2(biquad``_CUBIC2), \
    .biquad``_SETTLE2(biquad``_SETTLE2)

`endif

    parameter real B1_CAP_A   = 309.68,
    parameter real B1_CAP_B   = 808.96,
    parameter real B1_CAP_C   = 353.92,
    parameter real B1_CAP_D   = 808.96,
    parameter real B1_CAP_E   = 50.56,
    parameter real B1_CAP_G   = 158.0,
    parameter real B1_SUM1    = 1327.2,
    parameter real B1_HOLD1   = 808.96,
    parameter real B1_SUM2    = 1162.88,
    parameter real B1_HOLD2   = 808.96,
    parameter real B1_GAIN1   = 1.0e12,
    parameter real B1_CUBIC1  = 0.0,
    parameter real B1_SETTLE1 = 0.0,
    parameter real B1_GAIN2   = 1.0e12,
    parameter real B1_CUBIC2  = 0.0,
    parameter real B1_SETTLE2 = 0.0,
    parameter real B2_CAP_A   = 353.92,
    parameter real B2_CAP_B   = 808.96,
    parameter real B2_CAP_C   = 309.68,
    parameter real B2_CAP_D   = 808.96,
    parameter real B2_CAP_E   = 50.56,
    parameter real B2_CAP_G   = 158.0,
    parameter real B2_SUM1    = 1371.44,
    parameter real B2_HOLD1   = 808.96,
    parameter real B2_SUM2    = 1118.64,
    parameter real B2_HOLD2   = 808.96,
    parameter real B2_GAIN1   = 1.0e12,
    parameter real B2_CUBIC1  = 0.0,
    parameter real B2_SETTLE1 = 0.0,
    parameter real B2_GAIN2   = 1.0e12,
    parameter real B2_CUBIC2  = 0.0,
    parameter real B2_SETTLE2 = 0.0
