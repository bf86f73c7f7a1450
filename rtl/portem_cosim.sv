// portem_logic for ngspice d_cosim, with its settings held as parameters

`timescale 1ps / 1ps

// One input and one output vector keep the port order fixed under both Icarus
// and Verilator. d_cosim maps the first node of each [ ] list to the MSB.
//   d_in  = {div_clk, rst_n, early}
//   d_out = {p[3:0], code[7:0], band[3:0], step_up, step_down}
// The deck has no ref_clk or bus_clk, so the registers reset to the settings
// below and the logic leaves reset in lock wait with the loop running on the
// forced band and step and the binary stage weights. rst_n is released without a
// synchroniser, so the first div_clk edge after it adds frac, as the loop
// bench plans.
module portem_cosim #(
    parameter int N          = 23,
    parameter int FRAC       = 0,
    parameter int BAND       = 0,
    parameter int STEP       = 0,
    parameter int GAIN       = 29696,
    parameter int ACC_PRESET = 0,
    parameter int P_LATENCY  = 0
) (
    input  logic [2:0]  d_in,
    output logic [17:0] d_out
);

    logic [31:0] bus_read_data;
    logic        bias_enable, preset, vstep, lock;
    logic [3:0]  icp, band, p;
    logic        step_up, step_down;
    logic [7:0]  code;
    logic        dtc_ring;

    // enable, band_force and icp_force set, lms_enable clear
    portem_logic #(
        .CONTROL_RESET  (5'b0_0111),
        .N_INT_RESET    (5'(N)),
        .FRAC_RESET     (16'(FRAC)),
        .FORCE_RESET    ({2'(STEP), 4'd0, 4'(BAND)}),
        .GAIN_INIT_RESET(16'(GAIN)),
        .ACC_PRESET     (16'(ACC_PRESET)),
        .P_LATENCY      (P_LATENCY),
        .RESET_STAGES   (0),
        .PRESET_LOOP    (1'b1)
    ) logic_core (
        .ref_clk        (1'b0),
        .div_clk        (d_in[2]),
        .bus_clk        (1'b0),
        .cal_clk        (1'b0),
        .rst_n          (d_in[1]),
        .early          (d_in[0]),
        .bus_select     (1'b0),
        .bus_write      (1'b0),
        .bus_address    (5'd0),
        .bus_write_data (32'd0),
        .bus_read_data  (bus_read_data),
        .bias_enable    (bias_enable),
        .preset         (preset),
        .vstep          (vstep),
        .icp            (icp),
        .band           (band),
        .step_up        (step_up),
        .step_down      (step_down),
        .p              (p),
        .code           (code),
        .dtc_ring       (dtc_ring),
        .lock           (lock)
    );

    assign d_out = {p, code, band, step_up, step_down};

endmodule
