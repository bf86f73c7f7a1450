// Start-up sequencer on ref_clk.
//
// After reset the bias gets 256 reference cycles, then the band search and the
// loop-gain trim run with preset holding ctrl at vmid. The DTC's gain is measured
// beside them, from the start of the bias wait, since the DTC needs no bias. The loop is released with the modulator running once both are done,
// and the lock detector decides when the LMS may start. Loss of lock or of the reference sends the sequence back to the search,
// and enable = 0 holds it in reset with the bias off. band_force puts the forced
// band and step on the ring in every state, so a forced band can be set from lock.

`timescale 1ps / 1ps

module sequencer #(
    parameter logic [9:0] FORCE_RESET = 10'd0,
    parameter bit         PRESET_LOOP = 1'b0
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        enable,
    input  logic        band_force,
    input  logic        icp_force,
    input  logic        lms_enable,
    input  logic [15:0] frac,
    input  logic [9:0]  force_codes,
    input  logic        ref_lost,

    output logic        search_start,
    input  logic        search_done,
    input  logic [3:0]  search_band,
    input  logic        search_step_up,
    input  logic        search_step_down,
    output logic        trim_start,
    input  logic        trim_done,
    output logic        cal_start,
    input  logic        cal_done,
    input  logic        trim_vstep,
    input  logic [3:0]  trim_icp,

    output logic        detect_run,
    input  logic        lock_found,
    input  logic        lock_lost,

    output logic [3:0]  state,
    output logic        active,
    output logic        bias_enable,
    output logic        preset,
    output logic        vstep,
    output logic [3:0]  band,
    output logic        step_up,
    output logic        step_down,
    output logic [3:0]  icp,
    output logic        fraction_run,
    output logic        lms_run,
    output logic        loss_of_lock
);

    typedef enum logic [3:0] {
        RESET     = 4'd0,
        BIAS_WAIT = 4'd1,
        SEARCH    = 4'd2,
        TRIM      = 4'd3,
        ACQUIRE   = 4'd4,
        LOCK_WAIT = 4'd5,
        LMS       = 4'd6,
        LOCKED    = 4'd7
    } state_type;

    localparam int BIAS_CYCLES    = 256;
    localparam int ACQUIRE_CYCLES = 128;
    localparam int LOCK_TIMEOUT   = 4096;
    localparam int LMS_CYCLES     = 32768;

    localparam state_type START = PRESET_LOOP ? LOCK_WAIT : RESET;

    state_type   current;
    logic [16:0] timer;
    logic        running, trimmed, measuring;

    assign state = current;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            current      <= START;
            timer        <= '0;
            running      <= 1'b0;
            trimmed      <= 1'b0;
            measuring    <= 1'b0;
            band         <= FORCE_RESET[3:0];
            step_up      <= FORCE_RESET[9:8] == 2'b01;
            step_down    <= FORCE_RESET[9:8] == 2'b11;
            icp          <= FORCE_RESET[7:4];
            loss_of_lock <= 1'b0;
        end else begin
            if (!enable) begin
                current      <= RESET;
                timer        <= '0;
                running      <= 1'b0;
                trimmed      <= 1'b0;
                measuring    <= 1'b0;
                loss_of_lock <= 1'b0;
            end else begin
                timer <= timer + 17'd1;

                case (current)
                    RESET: begin
                        current   <= BIAS_WAIT;
                        timer     <= '0;
                        measuring <= 1'b1;
                    end

                    BIAS_WAIT:
                        if (timer == 17'(BIAS_CYCLES - 1)) begin
                            current <= SEARCH;
                            running <= 1'b0;
                        end

                    SEARCH: begin
                        trimmed   <= 1'b0;
                        measuring <= 1'b0;
                        if (band_force) begin
                            current <= TRIM;
                            running <= 1'b0;
                        end else if (!running) begin
                            running <= 1'b1;
                        end else begin
                            band      <= search_band;
                            step_up   <= search_step_up;
                            step_down <= search_step_down;
                            if (search_done) begin
                                current <= TRIM;
                                running <= 1'b0;
                            end
                        end
                    end

                    // The DTC's count may end a few cycles after the trim on a short search
                    TRIM:
                        if (trimmed) begin
                            if (cal_done) begin
                                current <= ACQUIRE;
                                timer   <= '0;
                                trimmed <= 1'b0;
                            end
                        end else if (icp_force) begin
                            icp     <= force_codes[7:4];
                            trimmed <= 1'b1;
                        end else if (!running) begin
                            running <= 1'b1;
                        end else if (trim_done) begin
                            icp     <= trim_icp;
                            running <= 1'b0;
                            trimmed <= 1'b1;
                        end

                    ACQUIRE:
                        if (timer == 17'(ACQUIRE_CYCLES - 1)) begin
                            current <= LOCK_WAIT;
                            timer   <= '0;
                        end

                    LOCK_WAIT:
                        if (lock_found) begin
                            if (lms_enable) current <= LMS;
                            else            current <= LOCKED;
                            timer        <= '0;
                            loss_of_lock <= 1'b0;
                        end else if (timer == 17'(LOCK_TIMEOUT - 1)) begin
                            current <= SEARCH;
                        end

                    LMS:
                        if (timer == 17'(LMS_CYCLES - 1)) current <= LOCKED;

                    default: ;
                endcase

                // Back to the search on a lost lock or reference
                if ((current == LMS || current == LOCKED) && lock_lost) begin
                    current      <= SEARCH;
                    running      <= 1'b0;
                    loss_of_lock <= 1'b1;
                end
                if (ref_lost && current != RESET && current != BIAS_WAIT) begin
                    current <= SEARCH;
                    running <= 1'b0;
                    if (current == LMS || current == LOCKED) loss_of_lock <= 1'b1;
                end
            end

            // Forced band and step in every state (2'b10 in the step field reads as no step)
            if (band_force) begin
                band      <= force_codes[3:0];
                step_up   <= force_codes[9:8] == 2'b01;
                step_down <= force_codes[9:8] == 2'b11;
            end
        end
    end

    // Outputs by state
    assign active       = current != RESET;
    assign bias_enable  = current != RESET;
    assign preset       = current == RESET || current == BIAS_WAIT || current == SEARCH || current == TRIM;
    assign vstep        = current == TRIM && trim_vstep;
    assign search_start = current == SEARCH && !band_force && !running;
    assign trim_start   = current == TRIM && !icp_force && !running && !trimmed;
    // The first measurement starts with the bias wait, and every later search starts another
    assign cal_start    = current == RESET && enable || current == SEARCH && !running && !measuring;
    assign detect_run   = current == LOCK_WAIT || current == LMS || current == LOCKED;
    assign fraction_run = current == ACQUIRE || detect_run;
    assign lms_run      = lms_enable && (current == LMS || current == LOCKED);

endmodule
