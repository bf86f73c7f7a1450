// Sign-sign LMS of the DTC stage weights on div_clk.
//
// Each stage weight, in nominal DTC LSB with 24 fraction bits, moves by 2^-mu
// LSB times the early bit less its running mean, signed by the stage's bit in
// the code that served that reference edge. Stages 0 and 1 follow stage 2 at a
// quarter and a half, because the lowest adapted stage only shifts the code's
// rounding, which the loop cannot see, and on its own it drifts upwards.
// Updates pause within 2^-6 of an integer fraction, where the residue hardly
// moves.

`timescale 1ps / 1ps

module lms (
    input  logic         div_clk,
    input  logic         div_rst_n,
    input  logic         clear,
    input  logic         run,
    input  logic [15:0]  frac,
    input  logic [3:0]   mu,
    input  logic         early,
    input  logic [7:0]   code,
    output logic [191:0] weights,
    output logic [127:0] gains,
    output logic         cal_fail,
    output logic         learning
);

    // Weight limits: a quarter of the binary weight and four times it, within
    // the 8-bit register field. A DTC whose stages need less than a quarter spans
    // under 64 nominal LSB, too short for any gain_init of 64 or more.
    function automatic logic [31:0] lowest(input int stage);
        return 32'd1 << (stage + 22);
    endfunction

    function automatic logic [31:0] highest(input int stage);
        return (stage >= 6) ? 32'hffff_ffff : 32'd1 << (stage + 26);
    endfunction

    localparam int STUCK_UPDATES = 16384;

    // early is resolved on ref_d edge k + 1 for reference edge k, and we take it
    // on the falling edge of div_clk, when it cannot be changing. It then pairs
    // with the code written two rising edges before the update that uses it.
    logic early_taken;

    always_ff @(negedge div_clk or negedge div_rst_n)
        if (!div_rst_n) early_taken <= 1'b0;
        else            early_taken <= early;

    logic [7:0] code_served, code_paired;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            code_served <= '0;
            code_paired <= '0;
        end else begin
            code_served <= code;
            code_paired <= code_served;
        end

    // Debiased early bit, with 16 fraction bits. The mean learns alone for the
    // first 1024 updates, so that its start value does not move the weights.
    logic        [15:0] mean;
    logic signed [17:0] error;
    logic signed [33:0] step;
    logic               paused, update;
    logic [10:0]        warm;

    assign paused = frac[15:10] == 6'd0 || frac[15:10] == 6'h3f;
    assign update = run && !paused;
    assign learning = update && warm[10];

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n)                 warm <= '0;
        else if (!run)                  warm <= '0;
        else if (update && !warm[10])   warm <= warm + 11'd1;
    assign error  = (early_taken ? 18'sd65536 : 18'sd0) - $signed({2'b0, mean});

    always_comb begin
        if (mu <= 4'd8) step = 34'(error) <<< (4'd8 - mu);
        else            step = 34'(error) >>> (mu - 4'd8);
    end

    // An early bit that stays put over many updates teaches nothing, as with a
    // static loop offset larger than the residual error, so it also fails the
    // calibration rather than leaving the gain where it started.
    logic        early_before;
    logic [13:0] unchanged;
    logic        stuck;

    assign stuck = unchanged == 14'(STUCK_UPDATES - 1);

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            early_before <= 1'b0;
            unchanged    <= '0;
        end else if (clear || !run) begin
            early_before <= early_taken;
            unchanged    <= '0;
        end else if (update && warm[10]) begin
            early_before <= early_taken;
            if (early_taken != early_before) unchanged <= '0;
            else if (!stuck)                 unchanged <= unchanged + 14'd1;
        end

    // Weights
    logic [31:0] weight [8];

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        logic signed [34:0] moved;
        logic               limited;

        if (!div_rst_n) begin
            for (int stage = 0; stage < 8; stage++) weight[stage] <= 32'd1 << (stage + 24);
            mean     <= 16'h8000;
            cal_fail <= 1'b0;
        end else if (clear) begin
            for (int stage = 0; stage < 8; stage++) weight[stage] <= 32'd1 << (stage + 24);
            mean     <= 16'h8000;
            cal_fail <= 1'b0;
        end else if (update) begin
            mean <= 16'($signed({2'b0, mean}) + (error >>> 8));
            if (stuck) cal_fail <= 1'b1;
            if (warm[10]) for (int stage = 2; stage < 8; stage++) begin
                moved = $signed({3'b0, weight[stage]}) + (code_paired[stage] ? 35'(step) : -35'(step));
                if (moved < $signed({3'b0, lowest(stage)})) begin
                    weight[stage] <= lowest(stage);
                    limited = 1'b1;
                end else if (moved > $signed({3'b0, highest(stage)})) begin
                    weight[stage] <= highest(stage);
                    limited = 1'b1;
                end else begin
                    weight[stage] <= moved[31:0];
                    limited = 1'b0;
                end

                if (limited) cal_fail <= 1'b1;
            end
            weight[1] <= weight[2] >> 1;
            weight[0] <= weight[2] >> 2;
        end
    end

    // Weights to the modulator (16 fraction bits) and to the registers (8)
    for (genvar stage = 0; stage < 8; stage++) begin : outputs
        assign weights[stage * 24 +: 24] = weight[stage][31:8];
        assign gains[stage * 16 +: 16]   = weight[stage][31:16];
    end

endmodule
