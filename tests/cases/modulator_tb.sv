// Open-loop testbench for the modulator, read by tests/test_modulator.py

`timescale 1ps / 1ps

module modulator_tb;

    parameter int N          = 23;
    parameter int FRAC       = 19661;
    parameter int GAIN       = 29696;
    parameter int ACC_PRESET = 0;
    parameter int P_LATENCY  = 0;
    parameter int CYCLES     = 65536;

    logic       div_clk = 1'b0;
    logic       rst_n;
    logic [3:0] p;
    logic [7:0] code;

    // Binary stage weights, 2^i LSB with 16 fraction bits
    logic [191:0] weights;

    always_comb
        for (int stage = 0; stage < 8; stage++) weights[stage * 24 +: 24] = 24'd1 << (stage + 16);

    modulator #(
        .ACC_PRESET(16'(ACC_PRESET)),
        .P_LATENCY (P_LATENCY),
        .GAIN_RESET(16'(GAIN))
    ) dut (
        .div_clk(div_clk),
        .rst_n  (rst_n),
        .active (1'b1),
        .run    (1'b1),
        .n_int  (5'(N)),
        .frac   (16'(FRAC)),
        .gain   (16'(GAIN)),
        .weights(weights),
        .lift   (22'd0),
        .p      (p),
        .code   (code),
        .code_saturated(),
        .code_upper(),
        .code_high(),
        .code_low()
    );

    initial begin
        // rst_n starts unknown, so asserting it is a real negedge
        #100 rst_n = 1'b0;
        #100 $display("reset %b %b", p, code);

        // Clock edges in reset must not move anything
        repeat (3) begin
            #1000 div_clk = 1'b1;
            #1000 div_clk = 1'b0;
        end
        $display("reset %b %b", p, code);

        // 4 ns cycles, sampled 500 ps after each rising edge
        #1000 rst_n = 1'b1;
        for (int cycle = 1; cycle <= CYCLES; cycle++) begin
            #1000 div_clk = 1'b1;
            #500 $display("cycle %b %b", p, code);
            #1500 div_clk = 1'b0;
            #1000;
        end

        // Asynchronous reset with the clock low
        #100 rst_n = 1'b0;
        #10 $display("async %b %b", p, code);
        $finish;
    end

endmodule
