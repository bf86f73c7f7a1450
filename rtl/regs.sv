// Register block on bus_clk.
//
// Writes land in the bus_clk registers and are then copied, as one word per
// destination, to the ref_clk and div_clk domains through handshakes. The copies
// reset to the same values as the registers, so the logic runs on the reset
// settings without a single transfer. Status flags return through two-flop
// synchronisers and the wider status words through handshakes, which keeps every
// register readable when ref_clk stops.

`timescale 1ps / 1ps

module regs #(
    parameter logic [4:0]  CONTROL_RESET     = 5'b0_1000,
    parameter logic [4:0]  N_INT_RESET       = 5'd23,
    parameter logic [15:0] FRAC_RESET        = 16'd0,
    parameter logic [9:0]  FORCE_RESET       = 10'd0,
    parameter logic [15:0] TRIM_WAIT_RESET   = 16'd250,
    parameter logic [15:0] GAIN_INIT_RESET   = 16'd29696,
    parameter logic [3:0]  MU_RESET          = 4'd8,
    parameter logic [15:0] MON_LENGTH_RESET  = 16'd4096,
    parameter logic [19:0] MON_LOW_RESET     = 20'd4094,
    parameter logic [19:0] MON_HIGH_RESET    = 20'd4098,
    parameter logic [15:0] TRIM_TARGET_RESET = 16'd90
) (
    input  logic         bus_clk,
    input  logic         bus_rst_n,
    input  logic         bus_select,
    input  logic         bus_write,
    input  logic [4:0]   bus_address,
    input  logic [31:0]  bus_write_data,
    output logic [31:0]  bus_read_data,

    // Settings on ref_clk
    input  logic         ref_clk,
    input  logic         ref_rst_n,
    output logic         enable,
    output logic         band_force,
    output logic         icp_force,
    output logic         lms_enable,
    output logic [4:0]   ref_n_int,
    output logic [15:0]  ref_frac,
    output logic [9:0]   force_codes,
    output logic [15:0]  trim_wait,
    output logic [15:0]  mon_length,
    output logic [19:0]  mon_low,
    output logic [19:0]  mon_high,
    output logic [15:0]  trim_target,

    // Settings on div_clk
    input  logic         div_clk,
    input  logic         div_rst_n,
    output logic [4:0]   div_n_int,
    output logic [15:0]  div_frac,
    output logic [15:0]  gain_init,
    output logic [3:0]   mu,

    // Status from ref_clk
    input  logic [3:0]   state,
    input  logic         lock,
    input  logic         loss_of_lock,
    input  logic         search_fail,
    input  logic         trim_fail,
    input  logic         mon_flag,
    input  logic [3:0]   band,
    input  logic         step_up,
    input  logic         step_down,
    input  logic [3:0]   icp,
    input  logic [11:0]  trim_count_low,
    input  logic [11:0]  trim_count_high,
    input  logic [19:0]  mon_count,
    input  logic         gain_fail,
    input  logic [15:0]  cal_gain,
    input  logic         cal_gain_valid,
    input  logic [11:0]  cal_count_low,
    input  logic [11:0]  cal_count_high,

    // Status from div_clk
    input  logic         ref_lost,
    input  logic         cal_fail,
    input  logic [127:0] gains
);

    localparam int REF_WIDTH = 4 + 5 + 16 + 10 + 16 + 16 + 20 + 20 + 16;
    localparam int DIV_WIDTH = 5 + 16 + 16 + 4;

    // Writable registers
    logic [4:0]  control;
    logic [4:0]  n_int;
    logic [15:0] frac;
    logic [9:0]  force_word;
    logic [15:0] trim_wait_word;
    logic [15:0] gain_init_word;
    logic [3:0]  mu_word;
    logic [15:0] mon_length_word;
    logic [19:0] mon_low_word;
    logic [19:0] mon_high_word;
    logic [15:0] trim_target_word;

    logic written;

    always_ff @(posedge bus_clk or negedge bus_rst_n) begin
        if (!bus_rst_n) begin
            control          <= CONTROL_RESET;
            n_int            <= N_INT_RESET;
            frac             <= FRAC_RESET;
            force_word       <= FORCE_RESET;
            trim_wait_word   <= TRIM_WAIT_RESET;
            gain_init_word   <= GAIN_INIT_RESET;
            mu_word          <= MU_RESET;
            mon_length_word  <= MON_LENGTH_RESET;
            mon_low_word     <= MON_LOW_RESET;
            mon_high_word    <= MON_HIGH_RESET;
            trim_target_word <= TRIM_TARGET_RESET;
            written          <= 1'b0;
        end else begin
            written <= bus_select && bus_write;
            if (bus_select && bus_write) begin
                case (bus_address)
                    5'd0:  control          <= bus_write_data[4:0];
                    5'd1:  n_int            <= bus_write_data[4:0];
                    5'd2:  frac             <= bus_write_data[15:0];
                    5'd3:  force_word       <= bus_write_data[9:0];
                    5'd4:  trim_wait_word   <= bus_write_data[15:0];
                    5'd5:  gain_init_word   <= bus_write_data[15:0];
                    5'd6:  mu_word          <= bus_write_data[3:0];
                    5'd7:  mon_length_word  <= bus_write_data[15:0];
                    5'd8:  mon_low_word     <= bus_write_data[19:0];
                    5'd9:  mon_high_word    <= bus_write_data[19:0];
                    5'd10: trim_target_word <= bus_write_data[15:0];
                    default: ;
                endcase
            end
        end
    end

    // Settings to ref_clk (pe_cal stays on bus_clk until the phase monitor needs it)
    handshake #(
        .WIDTH      (REF_WIDTH),
        .RESET_VALUE({CONTROL_RESET[3:0], N_INT_RESET, FRAC_RESET, FORCE_RESET, TRIM_WAIT_RESET,
                      MON_LENGTH_RESET, MON_LOW_RESET, MON_HIGH_RESET, TRIM_TARGET_RESET})
    ) ref_settings (
        .source_clk       (bus_clk),
        .source_rst_n     (bus_rst_n),
        .update           (written),
        .source_data      ({control[3:0], n_int, frac, force_word, trim_wait_word,
                            mon_length_word, mon_low_word, mon_high_word, trim_target_word}),
        .destination_clk  (ref_clk),
        .destination_rst_n(ref_rst_n),
        .destination_data ({lms_enable, icp_force, band_force, enable,
                            ref_n_int, ref_frac, force_codes, trim_wait,
                            mon_length, mon_low, mon_high, trim_target})
    );

    // Settings to div_clk
    handshake #(
        .WIDTH      (DIV_WIDTH),
        .RESET_VALUE({N_INT_RESET, FRAC_RESET, GAIN_INIT_RESET, MU_RESET})
    ) div_settings (
        .source_clk       (bus_clk),
        .source_rst_n     (bus_rst_n),
        .update           (written),
        .source_data      ({n_int, frac, gain_init_word, mu_word}),
        .destination_clk  (div_clk),
        .destination_rst_n(div_rst_n),
        .destination_data ({div_n_int, div_frac, gain_init, mu})
    );

    // Status flags
    logic lock_seen, loss_seen, ref_lost_seen, cal_fail_seen;
    logic search_fail_seen, trim_fail_seen, mon_flag_seen, gain_fail_seen;

    synchroniser lock_sync        (.clk(bus_clk), .rst_n(bus_rst_n), .d(lock),         .q(lock_seen));
    synchroniser loss_sync        (.clk(bus_clk), .rst_n(bus_rst_n), .d(loss_of_lock), .q(loss_seen));
    synchroniser ref_lost_sync    (.clk(bus_clk), .rst_n(bus_rst_n), .d(ref_lost),     .q(ref_lost_seen));
    synchroniser cal_fail_sync    (.clk(bus_clk), .rst_n(bus_rst_n), .d(cal_fail),     .q(cal_fail_seen));
    synchroniser search_fail_sync (.clk(bus_clk), .rst_n(bus_rst_n), .d(search_fail),  .q(search_fail_seen));
    synchroniser trim_fail_sync   (.clk(bus_clk), .rst_n(bus_rst_n), .d(trim_fail),    .q(trim_fail_seen));
    synchroniser mon_flag_sync    (.clk(bus_clk), .rst_n(bus_rst_n), .d(mon_flag),     .q(mon_flag_seen));
    synchroniser gain_fail_sync   (.clk(bus_clk), .rst_n(bus_rst_n), .d(gain_fail),    .q(gain_fail_seen));

    // Status words
    logic [3:0]   state_seen, band_seen, icp_seen;
    logic [1:0]   step_seen;
    logic [11:0]  count_low_seen, count_high_seen;
    logic [19:0]  mon_count_seen;
    logic [127:0] gains_seen;
    logic [15:0]  cal_gain_seen;
    logic         cal_gain_valid_seen;
    logic [11:0]  cal_low_seen, cal_high_seen;

    // The step goes as a signed field: 2'b01 up, 2'b11 down
    handshake #(.WIDTH(99)) ref_status (
        .source_clk       (ref_clk),
        .source_rst_n     (ref_rst_n),
        .update           (1'b1),
        .source_data      ({state, band, step_down, step_up | step_down, icp, trim_count_low, trim_count_high,
                            mon_count, cal_gain_valid, cal_gain, cal_count_high, cal_count_low}),
        .destination_clk  (bus_clk),
        .destination_rst_n(bus_rst_n),
        .destination_data ({state_seen, band_seen, step_seen, icp_seen, count_low_seen, count_high_seen,
                            mon_count_seen, cal_gain_valid_seen, cal_gain_seen, cal_high_seen, cal_low_seen})
    );

    handshake #(.WIDTH(128)) div_status (
        .source_clk       (div_clk),
        .source_rst_n     (div_rst_n),
        .update           (1'b1),
        .source_data      (gains),
        .destination_clk  (bus_clk),
        .destination_rst_n(bus_rst_n),
        .destination_data (gains_seen)
    );

    // Read port
    logic [31:0] read_word;
    logic [31:0] gains_word [4];

    assign gains_word[0] = gains_seen[31:0];
    assign gains_word[1] = gains_seen[63:32];
    assign gains_word[2] = gains_seen[95:64];
    assign gains_word[3] = gains_seen[127:96];

    always_comb begin
        case (bus_address)
            5'd0:    read_word = {27'd0, control};
            5'd1:    read_word = {27'd0, n_int};
            5'd2:    read_word = {16'd0, frac};
            5'd3:    read_word = {22'd0, force_word};
            5'd4:    read_word = {16'd0, trim_wait_word};
            5'd5:    read_word = {16'd0, gain_init_word};
            5'd6:    read_word = {28'd0, mu_word};
            5'd7:    read_word = {16'd0, mon_length_word};
            5'd8:    read_word = {12'd0, mon_low_word};
            5'd9:    read_word = {12'd0, mon_high_word};
            5'd10:   read_word = {16'd0, trim_target_word};
            5'd16:   read_word = {20'd0, state_seen, 1'b0, mon_flag_seen, trim_fail_seen, search_fail_seen,
                                  cal_fail_seen | gain_fail_seen, ref_lost_seen, loss_seen | ref_lost_seen,
                                  lock_seen & ~ref_lost_seen};
            5'd17:   read_word = {22'd0, step_seen, icp_seen, band_seen};
            5'd18:   read_word = {4'd0, count_high_seen, 4'd0, count_low_seen};
            5'd19:   read_word = {12'd0, mon_count_seen};
            5'd20:   read_word = gains_word[0];
            5'd21:   read_word = gains_word[1];
            5'd22:   read_word = gains_word[2];
            5'd23:   read_word = gains_word[3];
            5'd24:   read_word = {15'd0, cal_gain_valid_seen, cal_gain_seen};
            5'd25:   read_word = {4'd0, cal_high_seen, 4'd0, cal_low_seen};
            default: read_word = 32'd0;
        endcase
    end

    always_ff @(posedge bus_clk or negedge bus_rst_n)
        if (!bus_rst_n)                     bus_read_data <= 32'd0;
        else if (bus_select && !bus_write)  bus_read_data <= read_word;

endmodule
