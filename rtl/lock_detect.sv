// Lock detector on ref_clk.
//
// Over each 64-cycle window we subtract 64 from the divider count and add the
// difference to a running total that is carried from window to window, so a
// loop slipping one cycle every few windows cannot pass as locked. Lock comes
// after four good windows in a row with the total within one count, and a total
// of two or more afterwards is a loss of lock. While not locked, a window outside
// one count starts the judgement again from zero.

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
    logic [9:0]        count;
    logic [2:0]        good;
    logic signed [7:0] total, total_next;
    logic [9:0]        count_now;
    logic              in_range;

    assign count_now  = count + 10'(div_edges);
    assign total_next = total + 8'(count_now) - 8'(WINDOW_CYCLES);
    assign in_range     = total_next >= -8'sd1 && total_next <= 8'sd1 && count_now < 10'd128;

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
                if (in_range) begin
                    total <= total_next;
                    if (good != 3'(GOOD_WINDOWS)) good <= good + 3'd1;
                    if (good == 3'(GOOD_WINDOWS - 1)) lock <= 1'b1;
                end else begin
                    total <= '0;
                    good  <= '0;
                    lock  <= 1'b0;
                    lost  <= lock;
                end
            end
        end
    end

endmodule
