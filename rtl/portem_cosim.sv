// Logic wrapper for ngspice d_cosim, settings held as parameters

`timescale 1ps / 1ps

// One input and one output vector keep the port order fixed under both Icarus
// and Verilator. d_cosim maps the first node of each [ ] list to the MSB.
//   d_in  = {div_clk, rst_n, early}
//   d_out = {p[3:0], code[7:0], band[3:0]}
module portem_cosim #(
    parameter int N          = 23,
    parameter int FRAC       = 0,
    parameter int BAND       = 0,
    parameter int GAIN       = 29696,
    parameter int ACC_PRESET = 0,
    parameter int P_LATENCY  = 0
) (
    input  logic [2:0]  d_in,
    output logic [15:0] d_out
);

    logic       div_clk;
    logic       rst_n;
    logic [3:0] p;
    logic [7:0] code;

    assign div_clk = d_in[2];
    assign rst_n   = d_in[1];

    // d_in[0] is the sampler's early bit, not used yet

    modulator #(
        .ACC_PRESET(16'(ACC_PRESET)),
        .P_LATENCY (P_LATENCY)
    ) modulator (
        .div_clk(div_clk),
        .rst_n  (rst_n),
        .n_int  (5'(N)),
        .frac   (16'(FRAC)),
        .gain   (16'(GAIN)),
        .p      (p),
        .code   (code)
    );

    assign d_out = {p, code, 4'(BAND)};

endmodule
