// Calibration of near-integer channels at a fraction 1/16 away.
//
// Within 2^-6 of an integer the residue hardly moves and the LMS pauses, so a
// cold start there would keep gain_init however far off it is. An exact integer
// has no residue to cancel and is left alone. While offset is
// high the modulator runs 4096/65536 away from frac, towards the middle of the
// interval, and the LMS learns there. Once the loop is back on frac, the weights
// still hold delays in units of the calibration period, so we scale the wanted
// delay by (N + f_cal) / (N + f), which is 1 +- 1/(16 N) to well under 0.1%.

`timescale 1ps / 1ps

module fraction_offset #(
    parameter logic [15:0] FRAC_RESET = 16'd0,
    parameter logic [15:0] GAIN_RESET = 16'd29696
) (
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        clear,
    input  logic        run,
    input  logic        offset,
    input  logic        learning,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic [15:0] gain_init,
    output logic [15:0] frac_used,
    output logic [15:0] gain_used
);

    // round(2^20 / (16 m))
    function automatic logic [11:0] reciprocal(input logic [5:0] m);
        case (m)
            6'd18:   return 12'd3641;
            6'd19:   return 12'd3449;
            6'd20:   return 12'd3277;
            6'd21:   return 12'd3121;
            6'd22:   return 12'd2979;
            6'd23:   return 12'd2849;
            6'd24:   return 12'd2731;
            6'd25:   return 12'd2621;
            6'd26:   return 12'd2521;
            6'd27:   return 12'd2427;
            6'd28:   return 12'd2341;
            6'd29:   return 12'd2260;
            default: return (m < 6'd18) ? 12'd3641 : 12'd2260;
        endcase
    endfunction

    logic low, near, top, calibrated;

    assign low  = frac[15:10] == 6'd0;
    assign near = (low || frac[15:10] == 6'h3f) && frac != 16'd0;

    // n_int = 31 leaves no modulus for a carry, so it keeps its own fraction
    assign top = low && n_int == 5'd31;

    // Calibrated at the offset fraction, until the LMS learns on a channel away from an integer
    logic offset_before;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            offset_before <= 1'b0;
            calibrated    <= 1'b0;
        end else begin
            offset_before <= offset;
            if (clear || learning && !near) calibrated <= 1'b0;
            else if (offset_before && !offset) calibrated <= 1'b1;
        end

    // Wanted gain at frac for weights learned at the offset fraction
    logic [27:0] correction;

    assign correction = 28'(gain_init) * 28'(reciprocal(low ? {1'b0, n_int} : {1'b0, n_int} + 6'd1));

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            frac_used <= FRAC_RESET;
            gain_used <= GAIN_RESET;
        end else begin
            frac_used <= !(offset && near && !top) ? frac : low ? frac + 16'd4096 : frac - 16'd4096;

            // Held while the fraction stops, so the multiply is timed only at the loop's rate
            if (clear)
                gain_used <= gain_init;
            else if (!run)
                gain_used <= gain_used;
            else if (!(calibrated && near) || offset || top)
                gain_used <= gain_init;
            else if (low)
                gain_used <= gain_init + 16'(correction >> 20);
            else
                gain_used <= gain_init - 16'(correction >> 20);
        end

endmodule
