// portem_logic with its inputs and outputs packed into one vector each for the edge-by-edge loop

`timescale 1ps / 1ps

module edge_top #(
    parameter int BUS_HALF_PERIOD = 5000
) (
    input  logic [43:0] stimulus,
    output logic [26:0] observe,
    output logic [31:0] bus_read_data
);

    // bus_clk runs here, so it keeps running while the reference is stopped
    logic bus_clk = 1'b0;
    always #(BUS_HALF_PERIOD) bus_clk = ~bus_clk;

    logic       bias_enable, preset, vstep, lock, dtc_ring;
    logic [3:0] icp, band, p;
    logic       step_up, step_down;
    logic [7:0] code;

    portem_logic logic_under_test (
        .ref_clk        (stimulus[0]),
        .div_clk        (stimulus[1]),
        .bus_clk        (bus_clk),
        .cal_clk        (stimulus[43]),
        .rst_n          (stimulus[3]),
        .early          (stimulus[2]),
        .bus_select     (stimulus[4]),
        .bus_write      (stimulus[5]),
        .bus_address    (stimulus[10:6]),
        .bus_write_data (stimulus[42:11]),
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

    assign observe = {dtc_ring, step_down, step_up, lock, bias_enable, vstep, preset, icp, band, code, p};

endmodule
