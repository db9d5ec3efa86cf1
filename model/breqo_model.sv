// =============================================================================
// breqo_model.sv  --  real-number model of the whole filter
// =============================================================================

`timescale 1ns / 1ps

// Biquad 2 samples the output of biquad 1 on P2, while that output is held.
// The defaults are the unit counts of the corrected biquads with ideal OTAs.

module breqo_model #(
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
) (
    input  logic clk,
    input  logic rst,
    input  real  vin,
    output real  vout
);

    real middle;

    biquad_model #(
        .CAP_A(B1_CAP_A), .CAP_B(B1_CAP_B), .CAP_C(B1_CAP_C), .CAP_D(B1_CAP_D),
        .CAP_E(B1_CAP_E), .CAP_G(B1_CAP_G),
        .SUM1(B1_SUM1), .HOLD1(B1_HOLD1), .SUM2(B1_SUM2), .HOLD2(B1_HOLD2),
        .GAIN1(B1_GAIN1), .CUBIC1(B1_CUBIC1), .SETTLE1(B1_SETTLE1),
        .GAIN2(B1_GAIN2), .CUBIC2(B1_CUBIC2), .SETTLE2(B1_SETTLE2)
    ) first (
        .clk(clk), .rst(rst), .vin(vin), .vout(middle)
    );

    biquad_model #(
        .CAP_A(B2_CAP_A), .CAP_B(B2_CAP_B), .CAP_C(B2_CAP_C), .CAP_D(B2_CAP_D),
        .CAP_E(B2_CAP_E), .CAP_G(B2_CAP_G),
        .SUM1(B2_SUM1), .HOLD1(B2_HOLD1), .SUM2(B2_SUM2), .HOLD2(B2_HOLD2),
        .GAIN1(B2_GAIN1), .CUBIC1(B2_CUBIC1), .SETTLE1(B2_SETTLE1),
        .GAIN2(B2_GAIN2), .CUBIC2(B2_CUBIC2), .SETTLE2(B2_SETTLE2)
    ) second (
        .clk(clk), .rst(rst), .vin(middle), .vout(vout)
    );

endmodule
