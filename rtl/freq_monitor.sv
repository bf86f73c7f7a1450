// Frequency monitor: divider edges over mon_length reference cycles

`timescale 1ps / 1ps

module freq_monitor (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        run,
    input  logic [15:0] mon_length,
    input  logic [19:0] mon_low,
    input  logic [19:0] mon_high,
    input  logic [7:0]  div_edges,
    output logic [19:0] mon_count,
    output logic        mon_flag
);

    logic [15:0] cycle;
    logic [19:0] count, count_now;

    assign count_now = count + 20'(div_edges);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            cycle     <= '0;
            count     <= '0;
            mon_count <= '0;
            mon_flag  <= 1'b0;
        end else if (!run) begin
            cycle    <= '0;
            count    <= '0;
            mon_flag <= 1'b0;
        end else begin
            cycle <= cycle + 16'd1;
            count <= count_now;

            // A length of 0 is read as 1
            if (cycle + 16'd1 >= mon_length) begin
                cycle     <= '0;
                count     <= '0;
                mon_count <= count_now;
                mon_flag  <= count_now < mon_low || count_now > mon_high;
            end
        end
    end

endmodule
