// =============================================================================
// seq.sv  --  start-up sequencer for integrator and CMFB reset
// =============================================================================

`timescale 1ns / 1ps

// rst_n is taken through a two-flop synchronizer, released on rising clk edges
// 1 and 2 after rst_n rises. The counter then runs on edges 3 to 17, so rst_int
// falls and ready rises just after edge 17, exactly 16 periods after edge 1.

module seq (
    input  logic clk,
    input  logic rst_n,
    output logic rst_int,
    output logic ready
);

    localparam int HOLD_PERIODS = 16;

    logic [1:0] sync;
    logic [4:0] count;

    // reset synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // hold counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            rst_int <= 1'b1;
            ready   <= 1'b0;
        end else if (sync[1] && rst_int) begin
            if (count == HOLD_PERIODS - 2) begin
                rst_int <= 1'b0;
                ready   <= 1'b1;
            end
            count <= count + 1'b1;
        end
    end

endmodule
