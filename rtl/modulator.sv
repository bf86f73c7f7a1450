// Fractional modulator for the multi-modulus divider and the DTC.
//
// A 16-bit first-order accumulator adds frac on every rising div_clk edge while
// run is high, and its carry sets the next modulus, 16 + p = n_int + carry. The
// DTC code for the matching reference edge delays it by gain x (1 - residue) DTC
// LSB plus a dither below the LSB. The code is built MSB first from the stage
// weights that the LMS keeps, each bit set when its weight still fits in what is
// left, so a stage that is off its binary weight is not simply rounded away.
//
// With M_j = N + c_j and a locked reference period Tref = (N + frac/2^16) Tvco,
// the sum of carries up to edge k is a0 + k frac/2^16 - r_k, so divider edge k
// comes at k Tref + (a0 - r_k) Tvco. It is early by r_k Tvco, and delaying the
// reference by (1 - r_k) Tvco (plus a constant) lines the two up.
//
// The code is registered on the edge that writes the accumulator, so the code
// for reference edge k + 1 is out just after div_clk edge k. P_LATENCY = 1 is for
// a divider that loads p one div_clk cycle late: the code then comes from the
// previous update, which keeps code and modulus paired.
//
// While the fraction runs, each code is also lifted by 0, 1 or 2 times the LMS's
// lift, as lift x (u_k + 1 - u_(k-1)) for a random bit u, so the lift carries no
// power near DC and no pattern that a fraction could line up with. code_high and
// code_low mark the codes lifted by 2 and by 0 from a 0 then 1 and a 1 then 0 in u.

`timescale 1ps / 1ps

module modulator #(
    parameter logic [15:0] ACC_PRESET  = 16'd0,
    parameter int          P_LATENCY   = 0,
    parameter logic [30:0] DITHER_SEED = 31'h2A5F_3C91,
    parameter logic [15:0] GAIN_RESET  = 16'd29696
) (
    input  logic         div_clk,
    input  logic         rst_n,
    input  logic         active,
    input  logic         run,
    input  logic [4:0]   n_int,
    input  logic [15:0]  frac,
    input  logic [15:0]  gain,
    input  logic [191:0] weights,
    input  logic [21:0]  lift,
    output logic [3:0]   p,
    output logic [7:0]   code,
    output logic         code_saturated,
    output logic         code_upper,
    output logic         code_high,
    output logic         code_low
);

    // Code held in reset, from the binary weights that the LMS resets to
    function automatic logic [7:0] reset_code();
        logic [33:0] dithered;
        dithered = 34'(GAIN_RESET) * (34'h10000 - 34'(ACC_PRESET)) + {10'd0, DITHER_SEED[15:0], 8'd0};
        return (dithered[33:32] != 2'd0) ? 8'hff : dithered[31:24];
    endfunction

    localparam logic [7:0] RESET_CODE = reset_code();

    // 16 steps of x^31 + x^28 + 1 a cycle, so successive dither words share no bits
    function automatic logic [30:0] lfsr_advance(input logic [30:0] state);
        logic [30:0] next;
        next = state;
        for (int step = 0; step < 16; step++)
            next = {next[29:0], next[30] ^ next[27]};
        return next;
    endfunction

    logic [15:0] acc;
    logic        carry;
    logic [30:0] lfsr;
    logic        toss;

    // Next accumulator, dither and residue for the code
    logic [16:0] sum;
    logic [30:0] lfsr_next;
    logic [15:0] residue;

    assign sum       = {1'b0, acc} + {1'b0, frac};
    assign lfsr_next = active ? lfsr_advance(lfsr) : DITHER_SEED;

    assign residue = !active                     ? ACC_PRESET :
                     (!run || P_LATENCY == 1)    ? acc        : sum[15:0];

    // Wanted delay in DTC LSB with 16 fraction bits
    logic [16:0] complement;
    logic [32:0] product;
    logic [32:0] dithered;
    logic [24:0] wanted;
    logic        lifting, toss_next, high_next, low_next;

    assign lifting    = active && run;
    assign toss_next  = lifting && lfsr_next[16];
    assign high_next  = toss_next && !toss;
    assign low_next   = lifting && !toss_next && toss;
    assign complement = 17'h10000 - {1'b0, residue};
    assign product    = 33'(gain) * 33'(complement);
    assign dithered   = product + {9'd0, lfsr_next[15:0], 8'd0};
    assign wanted     = dithered[32:8] + (toss_next ? {3'd0, lift} : 25'd0) + (lifting && !toss ? {3'd0, lift} : 25'd0);

    // Stage bits, MSB first
    logic [7:0]  code_next;
    logic        saturated_next;
    logic [24:0] remaining;
    logic [24:0] weight;
    logic [24:0] lowest_weight;

    assign lowest_weight = {1'b0, weights[23:0]};

    always_comb begin
        remaining = wanted;
        for (int stage = 7; stage >= 0; stage--) begin
            weight = {1'b0, weights[stage * 24 +: 24]};
            code_next[stage] = remaining >= weight;
            if (code_next[stage]) remaining = remaining - weight;
        end

        // Every bit set and still more than stage 0 short of the wanted delay
        saturated_next = code_next == 8'hff && remaining >= lowest_weight;
    end

    // The accumulator and the code path act only while the fraction runs. Outside it they
    // load constants (not active) or hold (the search and trim), so the flow times the
    // multiply and the stage compares at the loop's rate rather than the search's.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= ACC_PRESET;
            carry <= 1'b0;
            lfsr  <= DITHER_SEED;
            code  <= RESET_CODE;
            code_saturated <= 1'b0;
            code_upper     <= 1'b0;
            code_high      <= 1'b0;
            code_low       <= 1'b0;
            toss           <= 1'b0;
        end else if (!active) begin
            acc   <= ACC_PRESET;
            carry <= 1'b0;
            lfsr  <= DITHER_SEED;
            code  <= RESET_CODE;
            code_saturated <= 1'b0;
            code_upper     <= !ACC_PRESET[15];
            code_high      <= 1'b0;
            code_low       <= 1'b0;
            toss           <= 1'b0;
        end else if (!run) begin
            carry <= 1'b0;
        end else begin
            lfsr           <= lfsr_next;
            toss           <= toss_next;
            code_high      <= high_next;
            code_low       <= low_next;
            code           <= code_next;
            code_saturated <= saturated_next;
            code_upper     <= !residue[15];
            {carry, acc}   <= sum;
        end
    end

    // Modulus
    assign p = 4'(n_int - 5'd16 + {4'd0, carry});

endmodule
