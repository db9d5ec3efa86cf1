// =============================================================================
// tb_seq.sv  --  self-checking sequencer bench around the filter model
// =============================================================================

`timescale 1ns / 1ps

module tb_seq;

    localparam real PERIOD_NS    = 1.0e3 / 6.0;
    localparam int  HOLD_PERIODS = 16;
    localparam int  TONE_PERIODS = 15;
    localparam real TONE_VOLTS   = 0.02;
    localparam real GAIN_DB      = 20.0;
    localparam real GAIN_TOL_DB  = 0.5;
    localparam int  SETTLE_TONES = 40;
    localparam int  FIT_TONES    = 20;
    localparam real ZERO_VOLTS   = 1.0e-9;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic rst_int, ready;
    real  vin = 0.0;
    real  vout;
    int   failures = 0;
    int   held_edges = 0;

    seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .rst_int (rst_int),
        .ready   (ready)
    );

    breqo_model model (
        .clk  (clk),
        .rst  (rst_int),
        .vin  (vin),
        .vout (vout)
    );

    // -------------------------------------------------------------------------
    // Clock and tone
    // -------------------------------------------------------------------------

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // The tone is stepped 48 times a clock period, offset by half a step, so
    // that it never changes at a clock edge and the model samples it without a race.
    initial begin
        #(PERIOD_NS / 96.0);
        forever begin
            vin = TONE_VOLTS * $sin(2.0 * 3.141592653589793 * $realtime / (TONE_PERIODS * PERIOD_NS));
            #(PERIOD_NS / 48.0);
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic expect_outputs(input logic rst_expected, input logic ready_expected,
                                  input string where);
        if (rst_int !== rst_expected || ready !== ready_expected)
            fail($sformatf("%s: rst_int %b ready %b, expected %b %b",
                           where, rst_int, ready, rst_expected, ready_expected));
    endtask

    task automatic expect_quiet(input string where);
        if (vout > ZERO_VOLTS || vout < -ZERO_VOLTS)
            fail($sformatf("%s: vout %g V while held in reset", where, vout));
    endtask

    // The model clears at its next transfer, so the output must be zero from
    // the second clock edge on while rst_int stays high.
    always @(clk) begin
        #1;
        if (rst_int === 1'b1) begin
            held_edges++;
            if (held_edges >= 2)
                expect_quiet($sformatf("edge %0d of reset", held_edges));
        end else begin
            held_edges = 0;
        end
    end

    // Checks every rising edge of the hold after rst_n has risen, numbering
    // them as the sequencer does: edge 1 is the first after release.
    task automatic count_hold(input string where);
        for (int edge_count = 1; edge_count <= HOLD_PERIODS + 1; edge_count++) begin
            @(posedge clk);
            #1;
            if (edge_count <= HOLD_PERIODS)
                expect_outputs(1'b1, 1'b0, $sformatf("%s, edge %0d", where, edge_count));
            else
                expect_outputs(1'b0, 1'b1, $sformatf("%s, edge %0d", where, edge_count));
        end
    endtask

    task automatic release_and_count(input string where);
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        count_hold(where);
    endtask

    // Projects the output, sampled once a period just before the rising edge,
    // on the tone over whole tone periods.
    task automatic fit_gain(output real gain);
        real in_phase, quadrature, angle;
        int  samples;
        in_phase   = 0.0;
        quadrature = 0.0;
        samples    = FIT_TONES * TONE_PERIODS;
        for (int k = 0; k < samples; k++) begin
            @(posedge clk);
            #(PERIOD_NS - 1.0);
            angle       = 2.0 * 3.141592653589793 * k / TONE_PERIODS;
            in_phase   += vout * $cos(angle);
            quadrature += vout * $sin(angle);
        end
        gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples / TONE_VOLTS;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    real gain;

    initial begin
        // reset from power-up
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b0, "power-up reset, at once");
        repeat (3) begin
            @(posedge clk);
            #1;
            expect_outputs(1'b1, 1'b0, "power-up reset held");
        end
        release_and_count("first release");

        // tone after the hold
        repeat (SETTLE_TONES * TONE_PERIODS) begin
            @(posedge clk);
            #1;
            if (rst_int !== 1'b0 || ready !== 1'b1)
                fail($sformatf("ready run: rst_int %b ready %b", rst_int, ready));
        end
        fit_gain(gain);
        $display("gain at 400 kHz = %.3f dB", 20.0 * $log10(gain));
        if (!(gain > 0.0) || 20.0 * $log10(gain) < GAIN_DB - GAIN_TOL_DB
                          || 20.0 * $log10(gain) > GAIN_DB + GAIN_TOL_DB)
            fail($sformatf("gain %.4f outside %.1f dB within %.1f dB", gain, GAIN_DB, GAIN_TOL_DB));

        // reset again mid-run
        @(negedge clk);
        #(PERIOD_NS / 8.0);
        if (vout <= ZERO_VOLTS && vout >= -ZERO_VOLTS)
            fail("no output ahead of the mid-run reset");
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b0, "mid-run reset, at once");
        repeat (8) begin
            @(posedge clk);
            #1;
            expect_outputs(1'b1, 1'b0, "mid-run reset held");
        end
        #1;
        if (held_edges < 15)
            fail($sformatf("output checked at %0d edges of the mid-run reset", held_edges));
        release_and_count("release after mid-run reset");

        // pulse after ready
        repeat (20) @(posedge clk);
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b1, 1'b0, "pulse after ready, at once");
        release_and_count("restart after a pulse");

        // short pulse during the hold, between clock edges
        repeat (20) @(posedge clk);
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #1;
            expect_outputs(1'b1, 1'b0, "hold before the short pulse");
        end
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #10;
        expect_outputs(1'b1, 1'b0, "short pulse");
        rst_n = 1'b1;
        count_hold("restart after a short pulse");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
