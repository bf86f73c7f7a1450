// Foreground measurement of the DTC's gain on ref_clk, beside the band search and trim.
//
// We close the DTC into a ring (dtc_ring), hold its code at CAL_CODE_LOW and then at
// CAL_CODE_HIGH, and let the frequency monitor count the ring, divided by CAL_DIVIDE in
// the circuit, over CAL_WINDOW reference cycles at each code. The two counts give the
// DTC's mean step against the reference, and a sequential divider turns them into the
// modulator's gain for the programmed ratio: one ring period in DTC LSB, 8 fraction bits.

`timescale 1ps / 1ps

module dtc_cal #(
    parameter logic [7:0] CAL_CODE_LOW  = 8'd0,
    parameter logic [7:0] CAL_CODE_HIGH = 8'd255,
    parameter int         CAL_WINDOW    = 1024,
    parameter int         CAL_DIVIDE    = 2,
    parameter int         CAL_SETTLE    = 8
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        start,
    input  logic        clear,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,

    // Counts of the divided ring, one per raised calibrate
    output logic        calibrate,
    input  logic        counted,
    input  logic [19:0] count,

    output logic        dtc_ring,
    output logic [7:0]  cal_code,
    output logic [11:0] count_low,
    output logic [11:0] count_high,
    output logic [15:0] gain,
    output logic        gain_valid,
    output logic        gain_fail,
    output logic        done
);

    localparam int QUOTIENT_BITS = 17;
    localparam logic [15:0] GAIN_LOWEST = 16'd8192;

    typedef enum logic [2:0] {
        IDLE        = 3'd0,
        SETTLE_LOW  = 3'd1,
        COUNT_LOW   = 3'd2,
        SETTLE_HIGH = 3'd3,
        COUNT_HIGH  = 3'd4,
        CHECK       = 3'd5,
        DIVIDE      = 3'd6
    } phase_type;

    phase_type   phase;
    logic [4:0]  cycle;

    // A count n over CAL_WINDOW Tref gives the ring's period CAL_WINDOW Tref / (CAL_DIVIDE n), so
    // gain x 256 = 2^24 x 255 x CAL_DIVIDE x n_low x n_high / ((N + f) 2^16 x CAL_WINDOW x (n_low - n_high))
    logic [11:0] difference;
    logic [59:0] numerator;
    logic [45:0] denominator;
    logic        in_range;

    assign difference  = count_low - count_high;
    assign numerator   = (60'(count_low) * 60'(count_high) * 60'(255 * CAL_DIVIDE)) << 24;
    assign denominator = 46'({n_int, frac}) * 46'(difference) * 46'(CAL_WINDOW);

    // Out of range: a stopped or far too slow ring, a count past the field, or no step between the codes
    assign in_range = count_high >= 12'd256 && count_low > count_high && count_low != 12'hfff;

    logic [63:0] remainder, divisor;
    logic [QUOTIENT_BITS-1:0] quotient;
    logic [4:0]  quotient_bit;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            phase        <= IDLE;
            cycle        <= '0;
            calibrate    <= 1'b0;
            dtc_ring     <= 1'b0;
            cal_code     <= CAL_CODE_LOW;
            count_low    <= '0;
            count_high   <= '0;
            gain         <= '0;
            gain_valid   <= 1'b0;
            gain_fail    <= 1'b0;
            done         <= 1'b0;
            remainder    <= '0;
            divisor      <= '0;
            quotient     <= '0;
            quotient_bit <= '0;
        end else if (clear) begin
            phase      <= IDLE;
            calibrate  <= 1'b0;
            dtc_ring   <= 1'b0;
            gain_valid <= 1'b0;
            gain_fail  <= 1'b0;
            done       <= 1'b0;
        end else if (start) begin
            phase      <= SETTLE_LOW;
            cycle      <= '0;
            calibrate  <= 1'b0;
            dtc_ring   <= 1'b1;
            cal_code   <= CAL_CODE_LOW;
            gain_valid <= 1'b0;
            gain_fail  <= 1'b0;
            done       <= 1'b0;
        end else begin
            cycle <= cycle + 5'd1;

            case (phase)
                // The ring restarts and its count crosses to ref_clk in a few cycles
                SETTLE_LOW:
                    if (cycle == 5'(CAL_SETTLE - 1)) begin
                        phase     <= COUNT_LOW;
                        calibrate <= 1'b1;
                    end

                SETTLE_HIGH:
                    if (cycle == 5'(CAL_SETTLE - 1)) begin
                        phase     <= COUNT_HIGH;
                        calibrate <= 1'b1;
                    end

                COUNT_LOW:
                    if (counted) begin
                        count_low <= count[19:12] != '0 ? 12'hfff : count[11:0];
                        calibrate <= 1'b0;
                        cal_code  <= CAL_CODE_HIGH;
                        phase     <= SETTLE_HIGH;
                        cycle     <= '0;
                    end

                COUNT_HIGH:
                    if (counted) begin
                        count_high <= count[19:12] != '0 ? 12'hfff : count[11:0];
                        calibrate  <= 1'b0;
                        dtc_ring   <= 1'b0;
                        cal_code   <= CAL_CODE_LOW;
                        phase      <= CHECK;
                    end

                // Rounded to the nearest gain step
                CHECK:
                    if (!in_range) begin
                        gain      <= '0;
                        gain_fail <= 1'b1;
                        done      <= 1'b1;
                        phase     <= IDLE;
                    end else begin
                        remainder    <= 64'(numerator) + 64'(denominator >> 1);
                        divisor      <= 64'(denominator) << (QUOTIENT_BITS - 1);
                        quotient     <= '0;
                        quotient_bit <= '0;
                        phase        <= DIVIDE;
                    end

                // Restoring division, one quotient bit a cycle
                DIVIDE:
                    if (quotient_bit == 5'(QUOTIENT_BITS)) begin
                        // A gain of 256 LSB or more needs codes past 255, and one under 32 an LSB of 7 ps
                        phase      <= IDLE;
                        done       <= 1'b1;
                        gain       <= quotient[QUOTIENT_BITS-1] ? 16'hffff : quotient[15:0];
                        gain_valid <= !quotient[QUOTIENT_BITS-1] && quotient[15:0] >= GAIN_LOWEST;
                        gain_fail  <= quotient[QUOTIENT_BITS-1] || quotient[15:0] < GAIN_LOWEST;
                    end else begin
                        if (remainder >= divisor) begin
                            remainder <= remainder - divisor;
                            quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
                        end else begin
                            quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
                        end
                        divisor      <= divisor >> 1;
                        quotient_bit <= quotient_bit + 5'd1;
                    end

                default: ;
            endcase
        end
    end

endmodule
