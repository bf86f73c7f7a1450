// Frequency monitor: divider edges over mon_length reference cycles.
//
// While calibrate is high the same counter takes the DTC's ring instead, over CAL_WINDOW
// cycles, for dtc_cal. mon_count and mon_flag then keep their last values, and every change
// of calibrate starts a fresh window.

`timescale 1ps / 1ps

module freq_monitor #(
    parameter int CAL_WINDOW = 1024
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        run,
    input  logic [15:0] mon_length,
    input  logic [19:0] mon_low,
    input  logic [19:0] mon_high,
    input  logic [7:0]  div_edges,
    output logic [19:0] mon_count,
    output logic        mon_flag,

    input  logic        calibrate,
    input  logic [7:0]  cal_edges,
    output logic [19:0] cal_count,
    output logic        cal_counted
);

    logic [15:0] cycle, length;
    logic [19:0] count, count_now;
    logic        calibrating;

    assign length    = calibrate ? 16'(CAL_WINDOW) : mon_length;
    assign count_now = count + 20'(calibrate ? cal_edges : div_edges);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            cycle       <= '0;
            count       <= '0;
            calibrating <= 1'b0;
            mon_count   <= '0;
            mon_flag    <= 1'b0;
            cal_count   <= '0;
            cal_counted <= 1'b0;
        end else if (!run) begin
            cycle       <= '0;
            count       <= '0;
            calibrating <= 1'b0;
            mon_flag    <= 1'b0;
            cal_counted <= 1'b0;
        end else if (calibrate != calibrating) begin
            cycle       <= '0;
            count       <= '0;
            calibrating <= calibrate;
            cal_counted <= 1'b0;
        end else begin
            cycle       <= cycle + 16'd1;
            count       <= count_now;
            cal_counted <= 1'b0;

            // A length of 0 is read as 1
            if (cycle + 16'd1 >= length) begin
                cycle <= '0;
                count <= '0;
                if (calibrate) begin
                    cal_count   <= count_now;
                    cal_counted <= 1'b1;
                end else begin
                    mon_count <= count_now;
                    mon_flag  <= count_now < mon_low || count_now > mon_high;
                end
            end
        end
    end

endmodule
