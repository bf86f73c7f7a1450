// LMS of the DTC stage weights on div_clk.
//
// The sampler's threshold sits a few ps off the loop's own zero (its offset and the
// pump's mismatch), so early alone would turn one-sided before the gain is right. The
// modulator lifts each code by 0, 1 or 2 times a learned offset at random, and we learn
// only on the edges whose lift moves the threshold onto the loop's zero. There a
// warm-up learns the offset and the mean of early, 1024 updates learn the DTC's LSB as
// one scale, and from then on each stage moves by 2^-mu LSB times early less its mean,
// signed by its own bit. cal_fail is raised when a weight meets a limit, when a code
// with every bit set still falls short of the wanted delay, and when the mean of early
// stays one-sided, as with an offset beyond the lift's reach of 16 LSB.

`timescale 1ps / 1ps

module lms (
    input  logic         div_clk,
    input  logic         div_rst_n,
    input  logic         clear,
    input  logic         run,
    input  logic         measured,
    input  logic         ref_lost,
    input  logic [15:0]  frac,
    input  logic [3:0]   mu,
    input  logic         early,
    input  logic [7:0]   code,
    input  logic         code_saturated,
    input  logic         code_upper,
    input  logic         code_high,
    input  logic         code_low,
    output logic [191:0] weights,
    output logic [21:0]  lift,
    output logic [127:0] gains,
    output logic         cal_fail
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

    localparam int STUCK_UPDATES = 4096;
    localparam int WARM_UPDATES  = 64;

    // Offset in LSB with 16 fraction bits, its step and its limit of 16 LSB
    localparam logic signed [21:0] OFFSET_STEP  = 22'sd2048;
    localparam logic signed [21:0] OFFSET_LIMIT = 22'sd1048576;

    // early is resolved on ref_d edge k + 1 for reference edge k, and we take it
    // on the falling edge of div_clk, when it cannot be changing. It then pairs
    // with the code written two rising edges before the update that uses it.
    logic early_taken;

    always_ff @(negedge div_clk or negedge div_rst_n)
        if (!div_rst_n) early_taken <= 1'b0;
        else            early_taken <= early;

    logic [7:0] code_served, code_paired;
    logic       saturated_served, saturated_paired;
    logic       upper_served, upper_paired;
    logic       high_served, high_paired;
    logic       low_served, low_paired;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            code_served      <= '0;
            code_paired      <= '0;
            saturated_served <= 1'b0;
            saturated_paired <= 1'b0;
            upper_served     <= 1'b0;
            upper_paired     <= 1'b0;
            high_served      <= 1'b0;
            high_paired      <= 1'b0;
            low_served       <= 1'b0;
            low_paired       <= 1'b0;
        end else begin
            code_served      <= code;
            code_paired      <= code_served;
            saturated_served <= code_saturated;
            saturated_paired <= saturated_served;
            upper_served     <= code_upper;
            upper_paired     <= upper_served;
            high_served      <= code_high;
            high_paired      <= high_served;
            low_served       <= code_low;
            low_paired       <= low_served;
        end

    // Offset. The modulator lifts codes by 0, 1 or 2 times abs(offset), 1 on average, so
    // the sampler's threshold moves by +abs(offset) against the loop's zero on the codes
    // lifted by 2 and by -abs(offset) on those lifted by 0. We learn on the first while the
    // offset is positive and on the second while it is negative, and the offset steps down
    // when early is high there, until early is high on half of them.
    logic signed [21:0] offset, offset_moved;
    logic               useful;

    assign useful       = offset[21] ? low_paired : high_paired;
    assign offset_moved = early_taken ? offset - OFFSET_STEP : offset + OFFSET_STEP;
    assign lift         = offset[21] ? 22'(-offset) : 22'(offset);

    // Debiased early bit, with 16 fraction bits. The mean and the offset learn alone for
    // the first WARM_UPDATES updates, so that their start values do not move the weights.
    logic        [15:0] mean;
    logic signed [17:0] error;
    logic signed [33:0] step;
    logic               paused, update, learning;
    logic [7:0]         warm;
    logic               warmed;

    // No updates within 2^-6 of an integer, where the residue sweeps too slowly for the early
    // bit to show the gain error, and the foreground gain serves alone. At 2^-7 the updates walked
    // a right gain 6% off in 200 us, at 2^-6 they held it within 0.5%. None while the reference
    // is lost either: div_clk keeps running then and early is frozen, so the mean would drift
    // one-sided and raise cal_fail after about 80 us.
    assign paused   = frac[15:10] == 6'd0 || frac[15:10] == 6'h3f || ref_lost;
    assign update   = run && !paused && useful;
    assign warmed   = warm == 8'(WARM_UPDATES);
    assign learning = update && warmed;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n)               warm <= '0;
        else if (!run)                warm <= '0;
        else if (update && !warmed)   warm <= warm + 8'd1;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n)                             offset <= '0;
        else if (clear)                             offset <= '0;
        else if (update && offset_moved >= -OFFSET_LIMIT && offset_moved <= OFFSET_LIMIT)
                                                    offset <= offset_moved;

    assign error  = (early_taken ? 18'sd65536 : 18'sd0) - $signed({2'b0, mean});

    always_comb begin
        if (mu <= 4'd8) step = 34'(error) <<< (4'd8 - mu);
        else            step = 34'(error) >>> (mu - 4'd8);
    end

    // Static offset. A mean of early within 1/64 of 0 or 1 means that the sampler sits
    // outside the loop's residual error and the LMS has nothing to learn from. We count
    // updates on the mean rather than on early itself, because a rare flip from sampler
    // jitter moves the mean by only 1/256 and must not restart the count.
    logic        one_sided;
    logic [13:0] held;
    logic        stuck;

    assign one_sided = mean[15:10] == 6'h3f || mean[15:10] == 6'h00;
    assign stuck     = held == 14'(STUCK_UPDATES - 1);

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n)               held <= '0;
        else if (clear || !run)       held <= '0;
        else if (learning) begin
            if (!one_sided)   held <= '0;
            else if (!stuck)  held <= held + 14'd1;
        end

    // Scale. Each stage moves by 2^-mu of its binary weight times early less its
    // mean, upwards when early is high on a code whose wanted delay lies in the upper
    // half of its span. Moving every stage in proportion lets the top stage shrink with
    // the others, although no code uses it while the weights are binary and gain_init is
    // under 128.
    logic [13:0]        scaled;
    logic               coarse;
    logic signed [47:0] widened;

    // The foreground gain already puts the LSB within a fraction of a percent, so a channel that
    // starts from it skips the scale. Near an integer the scale's steps otherwise walk the gain
    // tens of percent off, because the loop tracks the slow residue and early shows the error
    // only for a few cycles after each wrap.
    assign coarse  = !scaled[10] && !measured;
    assign widened = 48'(error) <<< 12;

    function automatic logic signed [34:0] scale_step(input logic signed [47:0] value, input int stage,
                                                      input logic [3:0] shift);
        return 35'(value >>> (5'(shift) + 5'd4 - 5'(stage)));
    endfunction

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n)                             scaled <= '0;
        else if (clear || !run)                     scaled <= '0;
        else if (learning && coarse)                scaled <= scaled + 14'd1;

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
            if (stuck || warmed && saturated_paired) cal_fail <= 1'b1;
            if (warmed) for (int stage = 2; stage < 8; stage++) begin
                if (coarse)
                    moved = $signed({3'b0, weight[stage]}) + (upper_paired ? scale_step(widened, stage, mu)
                                                                           : -scale_step(widened, stage, mu));
                else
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

            // Stages 0 and 1 follow stage 2, because the lowest adapted stage only shifts
            // the code's rounding, which the loop cannot see, and on its own drifts upwards.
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
