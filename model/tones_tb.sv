// =============================================================================
// tones_tb.sv  --  sum of tones through the whole-filter model
// =============================================================================

`timescale 1ns / 1fs

// The input is the sum of sines named by +freq0= +amp0= (Hz, V peak
// differential), +freq1= +amp1= and so on, each a sine from time zero. The
// filter is reset to period 5. Samples +skip= to +skip= plus +count= minus 1,
// taken 2 ns before the clock rises, go to +out=, one "k value" line a period.
// The output holds from the falling edge, so each is the value that the ADC
// took 60 ns after that edge.

module tones_tb #(
`include "parameters.svh"
);

    localparam real PERIOD     = 1.0e3 / 6.0;
    localparam int  RESET      = 5;
    localparam int  MOST_TONES = 8;
    localparam real TWO_PI     = 6.283185307179586;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real  vin = 0.0;
    real  vout;

    real  freq [MOST_TONES];
    real  amp  [MOST_TONES];
    int   tones = 0;

    breqo_model #(`FILTER_PARAMETERS(B1), `FILTER_PARAMETERS(B2)) filter (.clk(clk), .rst(rst), .vin(vin), .vout(vout));

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    string file_name;
    int    file;
    int    skip, count;

    task automatic read_settings;
        real value;
        if (!$value$plusargs("out=%s", file_name)) begin
            $display("tones_tb: no +out= file given");
            $fatal(1);
        end
        if (!$value$plusargs("skip=%d", skip) || !$value$plusargs("count=%d", count)
            || skip < RESET || count < 1) begin
            $display("tones_tb: +skip= (at least %0d) and +count= (at least 1) are needed", RESET);
            $fatal(1);
        end
        for (int i = 0; i < MOST_TONES; i++) begin
            if (!$value$plusargs($sformatf("freq%0d=%%g", i), value))
                break;
            freq[i] = value;
            if (!$value$plusargs($sformatf("amp%0d=%%g", i), value)) begin
                $display("tones_tb: +freq%0d= has no +amp%0d=", i, i);
                $fatal(1);
            end
            amp[i] = value;
            tones = i + 1;
        end
        if (tones == 0) begin
            $display("tones_tb: no tone given (+freq0= +amp0=)");
            $fatal(1);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock, input and samples
    // ------------------------------------------------------------------------

    // Every event is placed at its absolute time. A half period is no whole
    // number of time steps, so delays from the last event would drift.
    task automatic wait_until(input real when);
        #(when - $realtime);
    endtask

    function automatic real source(input real when);
        real sum = 0.0;
        for (int i = 0; i < tones; i++)
            sum += amp[i] * $sin(TWO_PI * freq[i] * when * 1.0e-9);
        return sum;
    endfunction

    initial begin : run
        real rise;
        read_settings();
        file = $fopen(file_name, "w");
        if (file == 0) begin
            $display("tones_tb: cannot write %s", file_name);
            $fatal(1);
        end
        for (int k = 0; k < skip + count; k++) begin
            rise = 10.0 + k * PERIOD;
            wait_until(rise - 2.0);
            if (k >= skip)
                $fdisplay(file, "%0d %.15e", k, vout);
            wait_until(rise - 1.0);
            vin = source(rise);
            if (k == RESET)
                rst = 1'b0;
            wait_until(rise);
            clk = 1'b1;
            wait_until(rise + PERIOD / 2.0);
            clk = 1'b0;
        end
        $fclose(file);
        $finish;
    end

endmodule
