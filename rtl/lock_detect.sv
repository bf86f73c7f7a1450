// Lock detector on ref_clk.
//
// Over each 64-cycle window we subtract 64 from the divider count and carry the
// difference from window to window in a running total. Lock comes after four
// good windows in a row, and after lock a total of two or more is a loss of lock.
// Before lock a window is good only when it counts exactly 64, which a locked
// loop does because the count is sampled away from the divider edge. A ring a
// fraction of a percent off, as with a dead pump, then moves the count within
// four windows and never passes, while one sampling slip in lock costs nothing.

`timescale 1ps / 1ps

module lock_detect (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       run,
    input  logic [7:0] div_edges,
    output logic       lock,
    output logic       lost
);

    localparam int WINDOW_CYCLES = 64;
    localparam int GOOD_WINDOWS  = 4;

    logic [5:0]        cycle;
    logic [9:0]        count, count_now;
    logic [2:0]        good;
    logic signed [7:0] total, total_next;
    logic              exact, in_range;

    assign count_now  = count + 10'(div_edges);
    assign exact      = count_now == 10'(WINDOW_CYCLES);
    assign total_next = total + 8'(count_now) - 8'(WINDOW_CYCLES);
    assign in_range   = total_next >= -8'sd1 && total_next <= 8'sd1 && count_now < 10'd128;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            cycle <= '0;
            count <= '0;
            good  <= '0;
            total <= '0;
            lock  <= 1'b0;
            lost  <= 1'b0;
        end else if (!run) begin
            cycle <= '0;
            count <= '0;
            good  <= '0;
            total <= '0;
            lock  <= 1'b0;
            lost  <= 1'b0;
        end else begin
            cycle <= cycle + 6'd1;
            count <= count_now;
            lost  <= 1'b0;

            if (cycle == 6'(WINDOW_CYCLES - 1)) begin
                count <= '0;
                if (lock) begin
                    total <= total_next;
                    if (!in_range) begin
                        total <= '0;
                        good  <= '0;
                        lock  <= 1'b0;
                        lost  <= 1'b1;
                    end
                end else if (exact) begin
                    good <= good + 3'd1;
                    if (good == 3'(GOOD_WINDOWS - 1)) lock <= 1'b1;
                end else begin
                    good <= '0;
                end
            end
        end
    end

endmodule
