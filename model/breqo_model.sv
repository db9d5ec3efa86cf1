// =============================================================================
// breqo_model.sv  --  real-number model of the whole filter
// =============================================================================

`timescale 1ns / 1ps

// Biquad 2 samples the output of biquad 1 on P2, while that output is held.

module breqo_model #(
`include "parameters.svh"
) (
    input  logic clk,
    input  logic rst,
    input  real  vin,
    output real  vout
);

    real middle;

    biquad_model #(`BIQUAD_PARAMETERS(B1)) first (
        .clk(clk), .rst(rst), .vin(vin), .vout(middle)
    );

    biquad_model #(`BIQUAD_PARAMETERS(B2)) second (
        .clk(clk), .rst(rst), .vin(middle), .vout(vout)
    );

endmodule
