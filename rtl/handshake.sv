// Word crossing between clock domains by a toggle handshake.
//
// An update marks the source word pending; when the previous transfer has been
// acknowledged, the word is copied into a holding register and the request
// toggles. The destination loads the holding register once it sees the toggle,
// and the holding register never changes while a transfer is open.

`timescale 1ps / 1ps

module handshake #(
    parameter int               WIDTH       = 32,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             update,
    input  logic [WIDTH-1:0] source_data,

    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [WIDTH-1:0] destination_data
);

    logic             request, acknowledge, acknowledge_seen, request_seen, pending;
    logic [WIDTH-1:0] holding;

    // Source side
    synchroniser acknowledge_sync (
        .clk(source_clk), .rst_n(source_rst_n), .d(acknowledge), .q(acknowledge_seen));

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            request <= 1'b0;
            pending <= 1'b0;
            holding <= RESET_VALUE;
        end else if (pending && acknowledge_seen == request) begin
            request <= ~request;
            pending <= update;
            holding <= source_data;
        end else if (update) begin
            pending <= 1'b1;
        end
    end

    // Destination side
    synchroniser request_sync (
        .clk(destination_clk), .rst_n(destination_rst_n), .d(request), .q(request_seen));

    always_ff @(posedge destination_clk or negedge destination_rst_n) begin
        if (!destination_rst_n) begin
            acknowledge      <= 1'b0;
            destination_data <= RESET_VALUE;
        end else if (request_seen != acknowledge) begin
            acknowledge      <= request_seen;
            destination_data <= holding;
        end
    end

endmodule
