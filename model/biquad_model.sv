// =============================================================================
// biquad_model.sv  --  real-number model of one E-type biquad
// =============================================================================

`timescale 1ns / 1ps

// The state is the charge of each summing node. OTA1 takes its charge on P1
// (clk high) and OTA2 on P2 (clk low):
//
//   D V1' + S1 g1(V1') = D V1 + H1 g1(V1) - E V1 + G VIN - A V2     end of P1
//   B V2' + S2 g2(V2') = B V2 + H2 g2(V2) + C V1                    end of P2
//
// g(v) = (v + k v^3) / A0 is the OTA's differential input for an output v,
// S the summing node's whole capacitance while its input capacitors are on
// it, H its capacitance alone (the integrating capacitor and the wiring). An
// output that is eps short of its step when the transfer phase ends leaves
// part of the charge on the input capacitors, which lose it in their other
// phase; the rest settles while the output is held.
//
// Capacitances are effective ones in fF, parasitics included. The defaults
// are the unit counts of the corrected biquad 1 (6.32 fF a unit) with an
// ideal OTA, which gives the designed pole.

module biquad_model #(
    parameter real CAP_A   = 309.68,
    parameter real CAP_B   = 808.96,
    parameter real CAP_C   = 353.92,
    parameter real CAP_D   = 808.96,
    parameter real CAP_E   = 50.56,
    parameter real CAP_G   = 158.0,
    parameter real SUM1    = 1327.2,
    parameter real HOLD1   = 808.96,
    parameter real SUM2    = 1162.88,
    parameter real HOLD2   = 808.96,
    parameter real GAIN1   = 1.0e12,
    parameter real CUBIC1  = 0.0,
    parameter real SETTLE1 = 0.0,
    parameter real GAIN2   = 1.0e12,
    parameter real CUBIC2  = 0.0,
    parameter real SETTLE2 = 0.0
) (
    input  logic clk,
    input  logic rst,
    input  real  vin,
    output real  vout
);

    real v1 = 0.0;          // OTA1 output, the biquad output
    real v2 = 0.0;          // OTA2 output
    real held_in = 0.0;     // input sampled on G during P2
    real held_out = 0.0;    // output sampled on E during P2

    // OTA input for an output v
    function automatic real error_in(input real v, input real gain, input real cubic);
        return (v + cubic * v * v * v) / gain;
    endfunction

    // v with cap v + load * error_in(v) = rhs, by Newton from the linear answer
    function automatic real output_for(input real rhs, input real cap, input real load,
                                  input real gain, input real cubic);
        real v;
        v = rhs / (cap + load / gain);
        for (int step = 0; step < 4; step++)
            v = v - (cap * v + load * error_in(v, gain, cubic) - rhs)
                  / (cap + load * (1.0 + 3.0 * cubic * v * v) / gain);
        return v;
    endfunction

    // ------------------------------------------------------------------------
    // OTA1 on P1
    // ------------------------------------------------------------------------

    always @(negedge clk) begin : transfer1
        real charge, target, reached, node, kept;
        if (rst) begin
            v1 = 0.0;
        end else begin
            // charge at the summing node with its input capacitors joined
            charge  = -HOLD1 * error_in(v1, GAIN1, CUBIC1) - CAP_D * v1
                      + CAP_E * held_out - CAP_G * held_in;
            target  = output_for(CAP_D * v1 + HOLD1 * error_in(v1, GAIN1, CUBIC1)
                            - CAP_E * held_out + CAP_G * held_in - CAP_A * v2,
                            CAP_D, SUM1, GAIN1, CUBIC1);
            reached = v1 + (1.0 - SETTLE1) * (target - v1);

            // the input capacitors leave with the charge they hold at the edge
            node = (charge + CAP_D * reached + CAP_A * v2) / SUM1;
            kept = HOLD1 * node - CAP_D * reached;
            v1   = output_for(-kept, CAP_D, HOLD1, GAIN1, CUBIC1);
        end
        vout = v1;
    end

    // ------------------------------------------------------------------------
    // OTA2 on P2, and the samples of E and G
    // ------------------------------------------------------------------------

    always @(posedge clk) begin : transfer2
        real charge, target, reached, node, kept;
        if (rst) begin
            v2 = 0.0;
        end else begin
            charge  = -HOLD2 * error_in(v2, GAIN2, CUBIC2) - CAP_B * v2;
            target  = output_for(CAP_B * v2 + HOLD2 * error_in(v2, GAIN2, CUBIC2) + CAP_C * v1,
                            CAP_B, SUM2, GAIN2, CUBIC2);
            reached = v2 + (1.0 - SETTLE2) * (target - v2);

            node = (charge + CAP_B * reached - CAP_C * v1) / SUM2;
            kept = HOLD2 * node - CAP_B * reached;
            v2   = output_for(-kept, CAP_B, HOLD2, GAIN2, CUBIC2);
        end
        held_in  = vin;
        held_out = v1;
    end

endmodule
