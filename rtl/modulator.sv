// Fractional modulator for the multi-modulus divider and the DTC.
//
// A 16-bit first-order accumulator adds frac on every rising div_clk edge, and
// its carry sets the next divider modulus, 16 + p = n_int + carry. The DTC code
// for the matching reference edge is gain x (1 - residue), where the residue is
// the accumulator content after the same add, requantised to 8 bits with an LFSR
// dither below the LSB so that DTC quantisation makes no spurs. Code and p come
// from the same update, so the DTC cancels the quantisation error of exactly the
// divider edge that the carry moved.
//
// With M_j = N + c_j and a locked reference period Tref = (N + frac/2^16) Tvco,
// the sum of carries up to edge k is a0 + k frac/2^16 - r_k, so divider edge k
// comes at k Tref + (a0 - r_k) Tvco. It is early by r_k Tvco, and delaying the
// reference by (1 - r_k) Tvco (plus a constant) lines the two up.
//
// P_LATENCY = 1 is for a divider that loads p one div_clk cycle late: the code
// is then taken from the previous update, which keeps code and modulus paired.

`timescale 1ps / 1ps

module modulator #(
    parameter logic [15:0] ACC_PRESET  = 16'd0,
    parameter int          P_LATENCY   = 0,
    parameter logic [30:0] DITHER_SEED = 31'h2A5F_3C91
) (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic [15:0] gain,
    output logic [3:0]  p,
    output logic [7:0]  code
);

    logic [15:0] acc;
    logic [15:0] acc_previous;
    logic        carry;
    logic [30:0] lfsr;

    // 16 steps of x^31 + x^28 + 1 a cycle, so successive dither words share no bits
    function automatic logic [30:0] lfsr_advance(input logic [30:0] state);
        logic [30:0] next;
        next = state;
        for (int step = 0; step < 16; step++)
            next = {next[29:0], next[30] ^ next[27]};
        return next;
    endfunction

    // Accumulator and dither
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc          <= ACC_PRESET;
            acc_previous <= ACC_PRESET;
            carry        <= 1'b0;
            lfsr         <= DITHER_SEED;
        end else begin
            {carry, acc} <= {1'b0, acc} + {1'b0, frac};
            acc_previous <= acc;
            lfsr         <= lfsr_advance(lfsr);
        end
    end

    // Modulus
    assign p = 4'(n_int - 5'd16 + {4'd0, carry});

    // DTC code
    // The code is decoded from registers, so it holds a known value in reset and
    // changes only after a rising div_clk edge (or when gain is written).
    logic [15:0] residue;
    logic [16:0] complement;
    logic [32:0] product;
    logic [33:0] dithered;

    assign residue    = (P_LATENCY == 1) ? acc_previous : acc;
    assign complement = 17'h10000 - {1'b0, residue};
    assign product    = gain * complement;
    assign dithered   = {1'b0, product} + {10'd0, lfsr[15:0], 8'd0};
    assign code       = (dithered[33:32] != 2'd0) ? 8'hff : dithered[31:24];

endmodule
