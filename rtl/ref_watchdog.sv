// Reference watchdog on div_clk.
//
// ref_ticks is a 2-bit Gray count of reference cycles. When its sampled value
// has not changed for 32 divider cycles the reference is taken as lost. A single
// toggle would alias when the divider period is near two reference periods,
// which the search can reach. ref_lost is held for 64 divider cycles after the
// reference returns, so that the ref_clk domain sees it once its clock runs.

`timescale 1ps / 1ps

module ref_watchdog (
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic [1:0] ref_ticks,
    output logic       ref_lost
);

    logic [1:0] ticks_meta, ticks_seen, ticks_previous;
    logic [4:0] quiet;
    logic [5:0] hold;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ticks_meta     <= '0;
            ticks_seen     <= '0;
            ticks_previous <= '0;
            quiet          <= '0;
            hold           <= '0;
            ref_lost       <= 1'b0;
        end else begin
            ticks_meta     <= ref_ticks;
            ticks_seen     <= ticks_meta;
            ticks_previous <= ticks_seen;

            if (ticks_seen != ticks_previous) quiet <= '0;
            else if (quiet != 5'd31)          quiet <= quiet + 5'd1;

            if (quiet == 5'd31) begin
                ref_lost <= 1'b1;
                hold     <= '0;
            end else if (ref_lost) begin
                hold <= hold + 6'd1;
                if (hold == 6'd63) ref_lost <= 1'b0;
            end
        end
    end

endmodule
