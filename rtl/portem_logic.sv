// Portem logic: registers, start-up sequence, modulator, DTC calibration and monitors.
//
// Settings live in a register block on bus_clk and are copied to the ref_clk and
// div_clk domains through handshakes. The sequencer on ref_clk runs the bias wait,
// band search and loop-gain trim with preset held, while the DTC, closed into a ring,
// is counted by the frequency monitor for its gain. The loop is then released and the
// modulator and the LMS run on div_clk. Status returns to bus_clk through synchronisers
// and handshakes, so it stays readable when the reference stops.

`timescale 1ps / 1ps

module portem_logic #(
    // Register reset values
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
    parameter logic [15:0] TRIM_TARGET_RESET = 16'd90,

    // Modulator
    parameter logic [15:0] ACC_PRESET  = 16'd0,
    parameter int          P_LATENCY   = 0,

    // Foreground DTC gain: the ring's two codes, the reference cycles of each count and the
    // circuit's divider between the ring and cal_clk
    parameter logic [7:0]  CAL_CODE_LOW  = 8'd0,
    parameter logic [7:0]  CAL_CODE_HIGH = 8'd255,
    parameter int          CAL_WINDOW    = 1024,
    parameter int          CAL_DIVIDE    = 2,

    // RESET_STAGES = 0 releases rst_n asynchronously in every domain, and
    // PRESET_LOOP = 1 leaves reset in lock wait with the loop running on the
    // forced band and icp and the preset gain. Both serve the co-simulation,
    // which has neither ref_clk nor bus_clk.
    parameter int          RESET_STAGES = 2,
    parameter bit          PRESET_LOOP  = 1'b0
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        bus_clk,
    input  logic        cal_clk,
    input  logic        rst_n,
    input  logic        early,

    input  logic        bus_select,
    input  logic        bus_write,
    input  logic [4:0]  bus_address,
    input  logic [31:0] bus_write_data,
    output logic [31:0] bus_read_data,

    output logic        bias_enable,
    output logic        preset,
    output logic        vstep,
    output logic [3:0]  icp,
    output logic [3:0]  band,
    output logic        step_up,
    output logic        step_down,
    output logic [3:0]  p,
    output logic [7:0]  code,
    output logic        dtc_ring,
    output logic        lock
);

    // Reset release in each domain
    logic bus_rst_n, ref_rst_n, div_rst_n, cal_rst_n;

    reset_sync #(.STAGES(RESET_STAGES)) bus_reset (.clk(bus_clk), .rst_n(rst_n), .rst_n_out(bus_rst_n));
    reset_sync #(.STAGES(RESET_STAGES)) ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_out(ref_rst_n));
    reset_sync #(.STAGES(RESET_STAGES)) div_reset (.clk(div_clk), .rst_n(rst_n), .rst_n_out(div_rst_n));
    reset_sync #(.STAGES(RESET_STAGES)) cal_reset (.clk(cal_clk), .rst_n(rst_n), .rst_n_out(cal_rst_n));

    // Settings as seen in the ref_clk and div_clk domains
    logic        enable, band_force, icp_force, lms_enable;
    logic [4:0]  ref_n_int;
    logic [15:0] ref_frac;
    logic [9:0]  force_codes;
    logic [15:0] trim_wait, mon_length, trim_target;
    logic [19:0] mon_low, mon_high;

    logic [4:0]  div_n_int;
    logic [15:0] div_frac, gain_init;
    logic [3:0]  mu;

    // Status
    logic [3:0]   state;
    logic         lock_found, loss_of_lock, ref_lost, ref_lost_seen;
    logic         cal_fail, search_fail, trim_fail, mon_flag;
    logic [11:0]  trim_count_low, trim_count_high;
    logic [19:0]  mon_count;
    logic [127:0] gains;
    logic [11:0]  cal_count_low, cal_count_high;
    logic [15:0]  cal_gain;
    logic         cal_gain_valid, cal_gain_fail;

    regs #(
        .CONTROL_RESET    (CONTROL_RESET),
        .N_INT_RESET      (N_INT_RESET),
        .FRAC_RESET       (FRAC_RESET),
        .FORCE_RESET      (FORCE_RESET),
        .TRIM_WAIT_RESET  (TRIM_WAIT_RESET),
        .GAIN_INIT_RESET  (GAIN_INIT_RESET),
        .MU_RESET         (MU_RESET),
        .MON_LENGTH_RESET (MON_LENGTH_RESET),
        .MON_LOW_RESET    (MON_LOW_RESET),
        .MON_HIGH_RESET   (MON_HIGH_RESET),
        .TRIM_TARGET_RESET(TRIM_TARGET_RESET)
    ) regs (
        .bus_clk        (bus_clk),
        .bus_rst_n      (bus_rst_n),
        .bus_select     (bus_select),
        .bus_write      (bus_write),
        .bus_address    (bus_address),
        .bus_write_data (bus_write_data),
        .bus_read_data  (bus_read_data),

        .ref_clk        (ref_clk),
        .ref_rst_n      (ref_rst_n),
        .enable         (enable),
        .band_force     (band_force),
        .icp_force      (icp_force),
        .lms_enable     (lms_enable),
        .ref_n_int      (ref_n_int),
        .ref_frac       (ref_frac),
        .force_codes    (force_codes),
        .trim_wait      (trim_wait),
        .mon_length     (mon_length),
        .mon_low        (mon_low),
        .mon_high       (mon_high),
        .trim_target    (trim_target),

        .div_clk        (div_clk),
        .div_rst_n      (div_rst_n),
        .div_n_int      (div_n_int),
        .div_frac       (div_frac),
        .gain_init      (gain_init),
        .mu             (mu),

        .state          (state),
        .lock           (lock_found),
        .loss_of_lock   (loss_of_lock),
        .ref_lost       (ref_lost),
        .cal_fail       (cal_fail),
        .gain_fail      (cal_gain_fail),
        .search_fail    (search_fail),
        .trim_fail      (trim_fail),
        .mon_flag       (mon_flag),
        .band           (band),
        .step_up        (step_up),
        .step_down      (step_down),
        .icp            (icp),
        .trim_count_low (trim_count_low),
        .trim_count_high(trim_count_high),
        .mon_count      (mon_count),
        .gains          (gains),
        .cal_gain       (cal_gain),
        .cal_gain_valid (cal_gain_valid),
        .cal_count_low  (cal_count_low),
        .cal_count_high (cal_count_high)
    );

    // Divider edges counted on ref_clk
    logic [7:0] div_edges;

    divider_count divider_count (
        .div_clk  (div_clk),
        .div_rst_n(div_rst_n),
        .ref_clk  (ref_clk),
        .ref_rst_n(ref_rst_n),
        .div_edges(div_edges)
    );

    // The DTC's ring, divided in the circuit, counted the same way
    logic [7:0] cal_edges;

    divider_count cal_count (
        .div_clk  (cal_clk),
        .div_rst_n(cal_rst_n),
        .ref_clk  (ref_clk),
        .ref_rst_n(ref_rst_n),
        .div_edges(cal_edges)
    );

    // Reference watchdog
    logic [1:0] ref_ticks;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ref_ticks <= 2'b00;
        else            ref_ticks <= {ref_ticks[0], ~ref_ticks[1]};

    ref_watchdog ref_watchdog (
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .ref_ticks (ref_ticks),
        .ref_lost  (ref_lost)
    );

    synchroniser ref_lost_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_seen));

    // Start-up sequence
    logic       active, fraction_run, lms_run;
    logic       search_start, search_done, trim_start, trim_done, cal_start, cal_done;
    logic       detect_run, lock_lost;
    logic [3:0] search_band, trim_icp;
    logic       search_step_up, search_step_down;
    logic       trim_vstep;

    sequencer #(
        .FORCE_RESET(FORCE_RESET),
        .PRESET_LOOP(PRESET_LOOP)
    ) sequencer (
        .ref_clk      (ref_clk),
        .ref_rst_n    (ref_rst_n),
        .enable       (enable),
        .band_force   (band_force),
        .icp_force    (icp_force),
        .lms_enable   (lms_enable),
        .frac         (ref_frac),
        .force_codes  (force_codes),
        .ref_lost     (ref_lost_seen),
        .search_start (search_start),
        .search_done  (search_done),
        .search_band  (search_band),
        .search_step_up  (search_step_up),
        .search_step_down(search_step_down),
        .trim_start   (trim_start),
        .trim_done    (trim_done),
        .trim_vstep   (trim_vstep),
        .trim_icp     (trim_icp),
        .cal_start    (cal_start),
        .cal_done     (cal_done),
        .detect_run   (detect_run),
        .lock_found   (lock_found),
        .lock_lost    (lock_lost),
        .state        (state),
        .active       (active),
        .bias_enable  (bias_enable),
        .preset       (preset),
        .vstep        (vstep),
        .band         (band),
        .step_up      (step_up),
        .step_down    (step_down),
        .icp          (icp),
        .fraction_run (fraction_run),
        .lms_run      (lms_run),
        .loss_of_lock (loss_of_lock)
    );

    // The trim's fail flags hold through retries until lock or enable low
    logic trim_clear;

    assign trim_clear = lock_found || !enable;

    band_search band_search (
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .start      (search_start),
        .n_int      (ref_n_int),
        .frac       (ref_frac),
        .div_edges  (div_edges),
        .band       (search_band),
        .step_up    (search_step_up),
        .step_down  (search_step_down),
        .done       (search_done)
    );

    pump_trim pump_trim (
        .ref_clk        (ref_clk),
        .ref_rst_n      (ref_rst_n),
        .start          (trim_start),
        .clear          (trim_clear),
        .n_int          (ref_n_int),
        .frac           (ref_frac),
        .trim_wait      (trim_wait),
        .trim_target    (trim_target),
        .div_edges      (div_edges),
        .vstep          (trim_vstep),
        .icp            (trim_icp),
        .count_low      (trim_count_low),
        .count_high     (trim_count_high),
        .search_fail    (search_fail),
        .trim_fail      (trim_fail),
        .done           (trim_done)
    );

    lock_detect lock_detect (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .run       (detect_run),
        .div_edges (div_edges),
        .lock      (lock_found),
        .lost      (lock_lost)
    );

    logic        calibrate, cal_counted;
    logic [19:0] cal_count_now;
    logic [7:0]  cal_code;

    freq_monitor #(.CAL_WINDOW(CAL_WINDOW)) freq_monitor (
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .run        (active),
        .mon_length (mon_length),
        .mon_low    (mon_low),
        .mon_high   (mon_high),
        .div_edges  (div_edges),
        .mon_count  (mon_count),
        .mon_flag   (mon_flag),
        .calibrate  (calibrate),
        .cal_edges  (cal_edges),
        .cal_count  (cal_count_now),
        .cal_counted(cal_counted)
    );

    dtc_cal #(
        .CAL_CODE_LOW (CAL_CODE_LOW),
        .CAL_CODE_HIGH(CAL_CODE_HIGH),
        .CAL_WINDOW   (CAL_WINDOW),
        .CAL_DIVIDE   (CAL_DIVIDE)
    ) dtc_cal (
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .start      (cal_start),
        .clear      (!enable),
        .n_int      (ref_n_int),
        .frac       (ref_frac),
        .calibrate  (calibrate),
        .counted    (cal_counted),
        .count      (cal_count_now),
        .dtc_ring   (dtc_ring),
        .cal_code   (cal_code),
        .count_low  (cal_count_low),
        .count_high (cal_count_high),
        .gain       (cal_gain),
        .gain_valid (cal_gain_valid),
        .gain_fail  (cal_gain_fail),
        .done       (cal_done)
    );

    // Sequencer levels on div_clk
    logic div_active, div_fraction_run, div_lms_run;

    synchroniser #(.RESET_VALUE(PRESET_LOOP)) active_sync (
        .clk(div_clk), .rst_n(div_rst_n), .d(active), .q(div_active));
    synchroniser #(.RESET_VALUE(PRESET_LOOP)) fraction_sync (
        .clk(div_clk), .rst_n(div_rst_n), .d(fraction_run), .q(div_fraction_run));
    synchroniser lms_sync (
        .clk(div_clk), .rst_n(div_rst_n), .d(lms_run), .q(div_lms_run));

    // Gain in use: the measured one, or gain_init when a count was out of range. The ref_clk
    // words are taken only while the fraction is stopped. They stand still from the end of
    // the measurement, one reference cycle or more before the fraction starts, and that start
    // reaches div_clk through two flops, so the last word taken is a settled one. Held while
    // the fraction runs, so the multiply is timed only at the loop's rate.
    logic [15:0] gain_used;
    logic        gain_measured;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            gain_used     <= GAIN_INIT_RESET;
            gain_measured <= 1'b0;
        end else if (!div_fraction_run) begin
            gain_used     <= cal_gain_valid ? cal_gain : gain_init;
            gain_measured <= cal_gain_valid;
        end

    // DTC stage weights and the modulator
    logic [191:0] weights;
    logic [21:0]  lift;
    logic [7:0]   loop_code;
    logic         code_saturated, code_upper, code_high, code_low;

    lms lms (
        .div_clk       (div_clk),
        .div_rst_n     (div_rst_n),
        .clear         (~div_active),
        .run           (div_lms_run),
        .measured      (gain_measured),
        .ref_lost      (ref_lost),
        .frac          (div_frac),
        .mu            (mu),
        .early         (early),
        .code          (loop_code),
        .code_saturated(code_saturated),
        .code_upper    (code_upper),
        .code_high     (code_high),
        .code_low      (code_low),
        .weights       (weights),
        .lift          (lift),
        .gains         (gains),
        .cal_fail      (cal_fail)
    );

    modulator #(
        .ACC_PRESET    (ACC_PRESET),
        .P_LATENCY     (P_LATENCY),
        .GAIN_RESET    (GAIN_INIT_RESET)
    ) modulator (
        .div_clk       (div_clk),
        .rst_n         (div_rst_n),
        .active        (div_active),
        .run           (div_fraction_run),
        .n_int         (div_n_int),
        .frac          (div_frac),
        .gain          (gain_used),
        .weights       (weights),
        .lift          (lift),
        .p             (p),
        .code          (loop_code),
        .code_saturated(code_saturated),
        .code_upper    (code_upper),
        .code_high     (code_high),
        .code_low      (code_low)
    );

    // The cal code reaches the DTC only while it is closed into its ring
    assign code = dtc_ring ? cal_code : loop_code;
    assign lock = lock_found & ~ref_lost;

endmodule
