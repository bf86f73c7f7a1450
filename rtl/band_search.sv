// Binary search of the ring band with preset held.
//
// Each step sets a trial band, lets the ring settle for 16 reference cycles and
// counts divider edges over the next 128. While the divider divides by n_int,
// the count for the wanted ratio n_int + frac/65536 is 128 (n_int + frac/65536)
// / n_int, so we compare count x n_int x 512 with n_int x 65536 + frac and need
// no divider. A binary search never counts the band it ends on, so a fifth count
// takes whichever of that band and the one above it was not counted, and we keep
// the band whose count is nearer the target (band 14 stands in above band 15).
// When that leaves band 0 or band 15, one more count takes the same band with the
// coarse step of the ring's fixed current (down at band 0, up at band 15), and we
// keep whichever of the two lies nearer over the control window.

`timescale 1ps / 1ps

module band_search (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        start,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic [7:0]  div_edges,
    output logic [3:0]  band,
    output logic        step_up,
    output logic        step_down,
    output logic        done
);

    localparam int SETTLE_CYCLES = 16;
    localparam int COUNT_CYCLES  = 128;

    logic        busy;
    logic [2:0]  step;
    logic [7:0]  cycle;
    logic [9:0]  count;
    logic [3:0]  counted_band;
    logic [9:0]  counted_count;

    // Comparisons against the target ratio
    logic [21:0] target;
    logic [23:0] measured, measured_counted;
    logic [23:0] error, error_counted;
    logic [27:0] miss, miss_counted;
    logic        weighted;
    logic [3:0]  fifth_band;
    logic [9:0]  count_now;
    logic        closer;
    logic [3:0]  kept;

    assign target    = {1'b0, n_int, 16'd0} + {6'd0, frac};
    assign count_now = count + 10'(div_edges);
    assign measured  = 24'(count_now) * 24'(n_int) * 24'd512;
    assign measured_counted = 24'(counted_count) * 24'(n_int) * 24'd512;
    assign error         = (measured > {2'b0, target}) ? measured - {2'b0, target} : {2'b0, target} - measured;
    assign error_counted = (measured_counted > {2'b0, target}) ? measured_counted - {2'b0, target}
                                                              : {2'b0, target} - measured_counted;

    // The fifth and the stepped counts are judged by the reach on their side of vmid low: the trim
    // extends a band 1.5 steps of vmid below its count and 0.625 above, so a count above the target
    // has its miss scaled by 5 and one below by 12. The plain nearer count can keep a band that
    // does not reach, since a band reaches mostly below its count (band 14 tied with band 15 at ss
    // on N = 28 and locked 2 mV above the window's fast end).
    assign weighted     = step >= 3'd4;
    assign miss         = 28'(error) * (!weighted ? 28'd1 : measured > {2'b0, target} ? 28'd5 : 28'd12);
    assign miss_counted = 28'(error_counted)
                          * (!weighted ? 28'd1 : measured_counted > {2'b0, target} ? 28'd5 : 28'd12);

    // A tie keeps the held count, which is the lower band or the band without the step
    assign closer = miss < miss_counted || (miss == miss_counted && band < counted_band);
    assign kept   = closer ? band : counted_band;

    // Band that the binary search ends on, and the one the fifth count takes
    logic [3:0] ended;
    logic       too_fast;

    assign too_fast = measured > {2'b0, target};

    always_comb begin
        ended = too_fast ? band & 4'b1110 : band;
        if (ended == 4'd15)       fifth_band = 4'd14;
        else if (ended == band)   fifth_band = ended + 4'd1;
        else                      fifth_band = ended;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            busy          <= 1'b0;
            done          <= 1'b0;
            step          <= '0;
            cycle         <= '0;
            count         <= '0;
            band          <= 4'd8;
            step_up       <= 1'b0;
            step_down     <= 1'b0;
            counted_band  <= '0;
            counted_count <= '0;
        end else if (start) begin
            busy      <= 1'b1;
            done      <= 1'b0;
            step      <= '0;
            cycle     <= '0;
            count     <= '0;
            band      <= 4'd8;
            step_up   <= 1'b0;
            step_down <= 1'b0;
        end else if (busy) begin
            cycle <= cycle + 8'd1;
            if (cycle >= 8'(SETTLE_CYCLES)) count <= count_now;

            if (cycle == 8'(SETTLE_CYCLES + COUNT_CYCLES - 1)) begin
                cycle <= '0;
                count <= '0;
                step  <= step + 3'd1;

                if (step < 3'd3) begin
                    // Binary steps: keep the trial bit while the ring is not too fast
                    band    <= (too_fast ? band & ~(4'd8 >> step) : band) | (4'd4 >> step);
                end else if (step == 3'd3) begin
                    counted_band  <= band;
                    counted_count <= count_now;
                    band          <= fifth_band;
                end else begin
                    // Fifth count: keep the nearer of the two
                    if (miss < miss_counted || (miss == miss_counted && band < counted_band))
                        {counted_band, counted_count} <= {band, count_now};
                    else
                        {band, step_up, step_down} <= {counted_band, 2'b00};

                    // End band: count it again with the step, which settles within the same 16 cycles
                    if (step == 3'd4 && (kept == 4'd0 || kept == 4'd15)) begin
                        step_down <= kept == 4'd0;
                        step_up   <= kept == 4'd15;
                    end else begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
