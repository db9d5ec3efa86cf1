// =============================================================================
// ringdown_tb.sv  --  model ring-down of each biquad alone
// =============================================================================

`timescale 1ns / 1fs

// The stimulus of the transistor ring-down: reset to period 5, a 50 mV
// differential pulse of 7 periods from period 6, then the free decay. One
// sample a period at the ADC instant, 2 ns before the clock rises, goes to
// the file named by +out=.

module ringdown_tb #(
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
);

    localparam real PERIOD = 1.0e3 / 6.0;
    localparam int  COUNT  = 27;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real  vin = 0.0;
    real  first_out, second_out;

    biquad_model #(
        .CAP_A(B1_CAP_A),
        .CAP_B(B1_CAP_B),
        .CAP_C(B1_CAP_C),
        .CAP_D(B1_CAP_D),
        .CAP_E(B1_CAP_E),
        .CAP_G(B1_CAP_G),
        .SUM1(B1_SUM1),
        .HOLD1(B1_HOLD1),
        .SUM2(B1_SUM2),
        .HOLD2(B1_HOLD2),
        .GAIN1(B1_GAIN1),
        .CUBIC1(B1_CUBIC1),
        .SETTLE1(B1_SETTLE1),
        .GAIN2(B1_GAIN2),
        .CUBIC2(B1_CUBIC2),
        .SETTLE2(B1_SETTLE2)
    ) first (.clk(clk), .rst(rst), .vin(vin), .vout(first_out));

    biquad_model #(
        .CAP_A(B2_CAP_A),
        .CAP_B(B2_CAP_B),
        .CAP_C(B2_CAP_C),
        .CAP_D(B2_CAP_D),
        .CAP_E(B2_CAP_E),
        .CAP_G(B2_CAP_G),
        .SUM1(B2_SUM1),
        .HOLD1(B2_HOLD1),
        .SUM2(B2_SUM2),
        .HOLD2(B2_HOLD2),
        .GAIN1(B2_GAIN1),
        .CUBIC1(B2_CUBIC1),
        .SETTLE1(B2_SETTLE1),
        .GAIN2(B2_GAIN2),
        .CUBIC2(B2_CUBIC2),
        .SETTLE2(B2_SETTLE2)
    ) second (.clk(clk), .rst(rst), .vin(vin), .vout(second_out));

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
            #((k == 0) ? 8.0 : PERIOD);
            $fdisplay(file, "%0d %.12e %.12e", k, first_out, second_out);
        end
        $fclose(file);
        $finish;
    end

endmodule
