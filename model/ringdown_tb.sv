// =============================================================================
// ringdown_tb.sv  --  model ring-down of each biquad alone
// =============================================================================

`timescale 1ns / 1fs

// The stimulus of the transistor ring-down: reset to period 5, a 50 mV
// differential pulse of 7 periods from period 6, then the free decay. One
// sample a period at the ADC instant, 60 ns after the clock falls, goes to
// the file named by +out=.

module ringdown_tb #(
`include "parameters.svh"
);

    localparam real PERIOD = 1.0e3 / 6.0;
    localparam real SAMPLE = 10.0 + PERIOD / 2.0 + 60.0;
    localparam int  COUNT  = 27;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real  vin = 0.0;
    real  first_out, second_out;

    biquad_model #(`BIQUAD_PARAMETERS(B1)) first (.clk(clk), .rst(rst), .vin(vin), .vout(first_out));

    biquad_model #(`BIQUAD_PARAMETERS(B2)) second (.clk(clk), .rst(rst), .vin(vin), .vout(second_out));

    // clock rising at 10 ns + k T
    initial begin
        #10.0;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    initial begin
        #(5.0 * PERIOD) rst = 1'b0;
    end

    initial begin
        #(6.0 * PERIOD + 60.0) vin = 0.05;
        #(7.0 * PERIOD) vin = 0.0;
    end

    initial begin
        string file_name;
        int    file;
        if (!$value$plusargs("out=%s", file_name)) begin
            $display("ringdown_tb: no +out= file given");
            $fatal(1);
        end
        file = $fopen(file_name, "w");
        for (int k = 0; k < COUNT; k++) begin
            #((k == 0) ? SAMPLE : PERIOD);
            $fdisplay(file, "%0d %.12e %.12e", k, first_out, second_out);
        end
        $fclose(file);
        $finish;
    end

endmodule
