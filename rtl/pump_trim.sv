// Loop-gain trim of the pump current, with preset holding ctrl at vmid.
//
// We count divider edges over 512 reference cycles at vmid low, where preset has
// held ctrl since reset, and again at vmid high after trim_wait cycles for ctrl to
// follow. The ring slows as ctrl rises, so D = count_low - count_high measures its
// gain, and we pick the icp whose 1.15^icp x D is nearest trim_target x the mean
// count on a geometric scale, by comparing D with 17 thresholds 1.15^(j - 1/2) one
// per cycle. The same counts, extended linearly to the window edges (-0.625 and
// +1.5 steps from vmid low), tell whether the kept band can reach the wanted ratio.
// The loop is released from vmid high as soon as icp is known. search_fail and
// trim_fail stay set through retries until clear (lock found or enable low), so
// that a failing request still reads as failed between two trims.

`timescale 1ps / 1ps

module pump_trim (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        start,
    input  logic        clear,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic [15:0] trim_wait,
    input  logic [15:0] trim_target,
    input  logic [7:0]  div_edges,
    output logic        vstep,
    output logic [3:0]  icp,
    output logic [11:0] count_low,
    output logic [11:0] count_high,
    output logic        search_fail,
    output logic        trim_fail,
    output logic        done
);

    localparam int COUNT_CYCLES  = 512;
    localparam int SETTLE_CYCLES = 16;

    typedef enum logic [2:0] {
        IDLE       = 3'd0,
        WAIT_LOW   = 3'd1,
        COUNT_LOW  = 3'd2,
        WAIT_HIGH  = 3'd3,
        COUNT_HIGH = 3'd4,
        DECIDE     = 3'd5,
        RETURN     = 3'd6
    } phase_type;

    // 1.15^(j - 1/2) in 4.12 fixed point
    function automatic logic [15:0] threshold(input logic [4:0] j);
        case (j)
            5'd0:  return 16'd3820;
            5'd1:  return 16'd4392;
            5'd2:  return 16'd5051;
            5'd3:  return 16'd5809;
            5'd4:  return 16'd6680;
            5'd5:  return 16'd7682;
            5'd6:  return 16'd8835;
            5'd7:  return 16'd10160;
            5'd8:  return 16'd11684;
            5'd9:  return 16'd13437;
            5'd10: return 16'd15452;
            5'd11: return 16'd17770;
            5'd12: return 16'd20435;
            5'd13: return 16'd23501;
            5'd14: return 16'd27026;
            5'd15: return 16'd31080;
            default: return 16'd35742;
        endcase
    endfunction

    phase_type   phase;
    logic [15:0] cycle;
    logic [11:0] count;
    logic [4:0]  j;
    logic [4:0]  below;

    logic [11:0] count_now;
    assign count_now = count + 12'(div_edges);

    // Gain decision: threshold(j) x D against trim_target x mean count, both in 12 fraction bits
    logic signed [13:0] difference;
    logic signed [35:0] scaled_gain, scaled_target;

    assign difference    = $signed({2'b0, count_low}) - $signed({2'b0, count_high});
    assign scaled_gain   = 36'(difference) * $signed({20'd0, threshold(j)}) * 36'sd2;
    assign scaled_target = $signed({20'd0, trim_target}) * $signed({23'd0, count_low + count_high}) * 36'sd16;

    // Reach of the band over the control window, as ratios x 65536
    logic signed [31:0] target, reach_top, reach_bottom;

    assign target       = $signed({10'd0, n_int, 16'd0}) + $signed({16'd0, frac});
    assign reach_top    = ($signed({17'd0, count_low, 3'd0}) + 32'sd5 * 32'(difference))
                          * $signed({27'd0, n_int}) * 32'sd16;
    assign reach_bottom = ($signed({17'd0, count_low, 3'd0}) - 32'sd12 * 32'(difference))
                          * $signed({27'd0, n_int}) * 32'sd16;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            phase       <= IDLE;
            cycle       <= '0;
            count       <= '0;
            j           <= '0;
            below       <= '0;
            vstep       <= 1'b0;
            icp         <= '0;
            count_low   <= '0;
            count_high  <= '0;
            search_fail <= 1'b0;
            trim_fail   <= 1'b0;
            done        <= 1'b0;
        end else if (start) begin
            phase <= WAIT_LOW;
            cycle <= '0;
            count <= '0;
            vstep <= 1'b0;
            done  <= 1'b0;
        end else begin
            cycle <= cycle + 16'd1;

            case (phase)
                // ctrl already stands at vmid low, and the ring needs only the band's settling
                WAIT_LOW:
                    if (cycle >= 16'(SETTLE_CYCLES)) begin
                        phase <= COUNT_LOW;
                        cycle <= '0;
                        count <= '0;
                    end

                WAIT_HIGH:
                    if (cycle >= trim_wait) begin
                        phase <= COUNT_HIGH;
                        cycle <= '0;
                        count <= '0;
                    end

                COUNT_LOW, COUNT_HIGH: begin
                    count <= count_now;
                    if (cycle == 16'(COUNT_CYCLES - 1)) begin
                        cycle <= '0;
                        if (phase == COUNT_LOW) begin
                            count_low <= count_now;
                            vstep     <= 1'b1;
                            phase     <= WAIT_HIGH;
                        end else begin
                            count_high <= count_now;
                            phase      <= DECIDE;
                            j          <= '0;
                            below      <= '0;
                        end
                    end
                end

                DECIDE: begin
                    if (scaled_gain <= scaled_target) below <= below + 5'd1;
                    j <= j + 5'd1;
                    if (j == 5'd16) begin
                        phase <= RETURN;
                        if (target > reach_top || target < reach_bottom) search_fail <= 1'b1;
                    end
                end

                RETURN: begin
                    // below counts the thresholds under the wanted product, so icp = below - 1
                    if (below == 5'd0) begin
                        icp       <= 4'd0;
                        trim_fail <= 1'b1;
                    end else if (below == 5'd17) begin
                        icp       <= 4'd15;
                        trim_fail <= 1'b1;
                    end else begin
                        icp <= 4'(below - 5'd1);
                    end
                    vstep <= 1'b0;
                    phase <= IDLE;
                    done  <= 1'b1;
                end

                default: done <= 1'b0;
            endcase

            if (clear) begin
                search_fail <= 1'b0;
                trim_fail   <= 1'b0;
            end
        end
    end

endmodule
