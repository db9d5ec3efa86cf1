// =============================================================================
// tb_seq_reset.sv  --  sequencer outputs known from power-up reset
// =============================================================================

`timescale 1ns / 1ps

module tb_seq_reset;

    localparam real PERIOD_NS    = 1.0e3 / 6.0;
    localparam int  RUN_PERIODS  = 24;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic rst_int, ready;
    logic checking = 1'b0;
    int   failures = 0;
    int   checks = 0;

    seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .rst_int (rst_int),
        .ready   (ready)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------

    // Each output is tested alone because Icarus 13 reports every
    // concatenation as unknown in $isunknown.
    function automatic logic unknown(input logic value);
        return (value !== 1'b0) && (value !== 1'b1);
    endfunction

    task automatic expect_known(input string where);
        checks++;
        if (unknown(rst_int) || unknown(ready)) begin
            failures++;
            $display("FAIL at %0.1f ns: %s: rst_int %b ready %b", $realtime, where, rst_int, ready);
        end
    endtask

    // Each check waits 1 ns past its edge so that the registers have updated.
    always @(posedge clk) if (checking) #1 expect_known("rising clock edge");
    always @(negedge clk) if (checking) #1 expect_known("falling clock edge");
    always @(rst_n)       if (checking) #1 expect_known("reset edge");

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // power-up with every register unknown
        repeat (3) @(posedge clk);
        if (!unknown(rst_int) && !unknown(ready))
            $display("note: outputs already known before reset");

        @(negedge clk);
        #(PERIOD_NS / 4.0);
        checking = 1'b1;
        rst_n    = 1'b0;
        repeat (4) @(posedge clk);

        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        repeat (RUN_PERIODS) @(posedge clk);
        #2;

        if (checks < 2 * (RUN_PERIODS + 4)) begin
            failures++;
            $display("FAIL: only %0d checks made", checks);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
