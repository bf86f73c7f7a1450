// Open-loop testbench of portem_logic with a behavioural ring and divider, read by tests/test_logic.py

`timescale 1ps / 1ps

module logic_tb;

    parameter int  N           = 23;
    parameter int  FRAC        = 19661;
    parameter real F_BASE      = 4.4e9;
    parameter real BAND_STEP   = 1.056;
    parameter real KF          = 1.45;
    parameter real STEP_DOWN   = 0.8;
    parameter real STEP_UP     = 1.25;
    parameter int  CONTROL     = 9;
    parameter int  FORCE       = 0;
    parameter int  TRIM_TARGET = 72;
    parameter int  TRIM_WAIT   = 250;
    parameter int  CYCLES      = 5000;
    parameter int  STOP_AT     = 0;
    parameter bit  DEAD_PUMP   = 1'b0;
    parameter int  LATE_AT     = 0;
    parameter int  LATE_FORCE  = 0;
    parameter real CAL_FIXED   = 1151.0;
    parameter real DTC_LSB     = 1.55;
    parameter bit  CAL_DEAD    = 1'b0;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        bus_clk = 1'b0;
    logic        cal_clk = 1'b0;
    logic        rst_n;
    logic        early   = 1'b0;
    logic        bus_select = 1'b0;
    logic        bus_write  = 1'b0;
    logic [4:0]  bus_address = 5'd0;
    logic [31:0] bus_write_data = 32'd0;

    logic [31:0] bus_read_data;
    logic        bias_enable, preset, vstep, lock;
    logic [3:0]  icp, band, p;
    logic        step_up, step_down;
    logic [7:0]  code;
    logic        dtc_ring;

    portem_logic dut (.*);

    // Reference, stopped after STOP_AT cycles when that is set
    int ref_cycles = 0;
    always begin
        #2000 ref_clk = 1'b1;
        ref_cycles++;
        #2000 ref_clk = 1'b0;
        while (STOP_AT != 0 && ref_cycles >= STOP_AT && ref_cycles < STOP_AT + 500) begin
            #4000 ref_cycles++;
        end
    end

    always #5000 bus_clk = ~bus_clk;

    // The DTC closed into its ring, divided by 2, so each half of cal_clk is one ring period of
    // CAL_FIXED ps (the tt ring's T_fixed and the DTC's delay at code 0) plus the code's delay
    always begin
        wait (dtc_ring && !CAL_DEAD);
        #(CAL_FIXED + DTC_LSB * code) cal_clk = ~cal_clk;
    end

    // Ring: vmid held by preset, else an ideal loop on the fraction in use clamped to the control window,
    // or ctrl left at vmid low by a dead pump
    function automatic real ring_frequency(input logic [3:0] band_code, input logic up, input logic down,
                                           input real control);
        real scale;
        scale = up ? STEP_UP : down ? STEP_DOWN : 1.0;
        return scale * F_BASE * BAND_STEP ** band_code * (1.0 - KF * (control - 0.30));
    endfunction

    real frequency, fastest, slowest;
    logic reached;

    always @* begin
        fastest = ring_frequency(band, step_up, step_down, 0.25);
        slowest = ring_frequency(band, step_up, step_down, 0.42);
        reached = 1'b0;
        if (preset || DEAD_PUMP)
            frequency = ring_frequency(band, step_up, step_down, vstep ? 0.38 : 0.30);
        else begin
            frequency = 250.0e6 * (N + FRAC / 65536.0);
            reached = frequency <= fastest && frequency >= slowest;
            if (frequency > fastest) frequency = fastest;
            if (frequency < slowest) frequency = slowest;
        end
    end

    // Divider: 16 + p ring periods, p taken at each rising edge. Edges are
    // placed on absolute times, so rounding to 1 ps does not add up. With the
    // loop closed on a ratio that the band reaches, each edge is pulled a fifth
    // of the way towards 500 ps after the reference's rising edge, as the loop's
    // phase lock would, so that the count sampled on the reference's falling
    // edge never straddles an edge.
    initial begin
        real period, rise, lag;
        rise = 1000.0;
        #1000;
        forever begin
            period = (frequency > 1.0e9) ? (16 + p) * 1.0e12 / frequency : 4000.0;
            div_clk = 1'b1;
            #(rise + period / 2 - $realtime) div_clk = 1'b0;
            rise += period;
            if (reached) begin
                lag = rise - 2500.0 - 4000.0 * $floor((rise - 500.0) / 4000.0);
                rise -= 0.2 * lag;
            end
            #(rise - $realtime);
        end
    end

    task automatic write(input logic [4:0] address, input logic [31:0] data);
        @(negedge bus_clk);
        {bus_select, bus_write, bus_address, bus_write_data} = {1'b1, 1'b1, address, data};
        @(negedge bus_clk);
        {bus_select, bus_write} = 2'b00;
    endtask

    task automatic read(input logic [4:0] address, output logic [31:0] data);
        @(negedge bus_clk);
        {bus_select, bus_write, bus_address} = {1'b1, 1'b0, address};
        @(negedge bus_clk);
        bus_select = 1'b0;
        data = bus_read_data;
    endtask

    logic [31:0] word;
    int          lock_cycle = -1;

    always @(posedge ref_clk) if (lock && lock_cycle < 0) lock_cycle = ref_cycles;

    // Gain in use while the LMS state runs
    initial begin
        wait (dut.state == 4'd6);
        repeat (1000) @(posedge ref_clk);
        $display("gain_used %0d", dut.gain_used);
    end

    // Forced band and step written late, from lock when LATE_AT lies after it
    initial if (LATE_AT != 0) begin
        wait (ref_cycles >= LATE_AT);
        $display("late_state %0d", dut.state);
        write(5'd3, LATE_FORCE);
        write(5'd0, CONTROL | 2);
        repeat (100) @(posedge ref_clk);
        $display("late_outputs %0d %0d %0d %0d", dut.state, band, step_up, step_down);
    end

    // Status read while the reference is stopped
    initial if (STOP_AT != 0) begin
        wait (ref_cycles >= STOP_AT + 250);
        read(5'd16, word);
        $display("stopped %h", word);
    end

    initial begin
        // rst_n starts unknown, so asserting it is a real negedge
        #100 rst_n = 1'b0;
        #20_000 rst_n = 1'b1;
        repeat (4) @(posedge bus_clk);
        write(5'd1, N);
        write(5'd2, FRAC);
        write(5'd3, FORCE);
        write(5'd4, TRIM_WAIT);
        write(5'd10, TRIM_TARGET);
        write(5'd0, CONTROL);

        repeat (CYCLES) @(posedge ref_clk);
        repeat (20) @(posedge bus_clk);

        for (int address = 16; address < 26; address++) begin
            read(5'(address), word);
            $display("register %0d %h", address, word);
        end
        $display("lock_cycle %0d", lock_cycle);
        $display("gain_used %0d", dut.gain_used);
        $display("outputs %b %b %b %0d %0d %b %b", bias_enable, preset, lock, band, icp, step_up, step_down);
        $finish(0);
    end

endmodule
