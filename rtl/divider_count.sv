// Divider edges per reference cycle, from a Gray count on div_clk

`timescale 1ps / 1ps

module divider_count (
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    output logic [7:0] div_edges
);

    // Gray counter on div_clk
    logic [7:0] count, gray;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 8'd1;
            gray  <= (count + 8'd1) ^ ((count + 8'd1) >> 1);
        end

    // Sampled on ref_clk
    logic [7:0] gray_meta, gray_seen, binary, binary_previous;

    // The first flop takes the count on the falling edge of ref_clk. In lock the
    // divider edge follows the reference edge by the DTC delay, well under half a
    // reference period, so the sampled count never straddles an edge and a locked
    // loop counts exactly one edge a cycle.
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) gray_meta <= '0;
        else            gray_meta <= gray;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) gray_seen <= '0;
        else            gray_seen <= gray_meta;

    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : decode
        assign binary[bit_index] = ^(gray_seen >> bit_index);
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            binary_previous <= '0;
            div_edges       <= '0;
        end else begin
            binary_previous <= binary;
            div_edges       <= binary - binary_previous;
        end

endmodule
