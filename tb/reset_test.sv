// Reset test of portem_logic: every output bit must be known after reset

`timescale 1ps / 1ps

module reset_test;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        bus_clk = 1'b0;
    logic        cal_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        early   = 1'b0;
    logic        bus_select = 1'b0;
    logic        bus_write  = 1'b0;
    logic [4:0]  bus_address = 5'd0;
    logic [31:0] bus_write_data = 32'd0;

    logic [31:0] bus_read_data;
    logic        bias_enable, preset, vstep, lock;
    logic [3:0]  icp, band, p;
    logic        step_up, step_down, dtc_ring;
    logic [7:0]  code;

    portem_logic dut (.*);

    // Unrelated clocks: 250 MHz reference, a divider near it, a 100 MHz bus and the DTC's ring
    always #2000 ref_clk = ~ref_clk;
    always #2087 div_clk = ~div_clk;
    always #5000 bus_clk = ~bus_clk;
    always #1100 cal_clk = ~cal_clk;
    always @(negedge div_clk) early = ~early;

    logic [58:0] outputs, unknown;

    assign outputs = {dtc_ring, bus_read_data, bias_enable, preset, vstep, lock, icp, band, step_up, step_down, p, code};

    task automatic check();
        for (int bit_index = 0; bit_index < 59; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    endtask

    initial begin
        unknown = '0;

        // In reset with the clocks running
        #100_000 check();

        // Released, then every register read once
        @(negedge bus_clk) rst_n = 1'b1;
        repeat (20) @(negedge bus_clk) check();
        for (int address = 0; address < 32; address++) begin
            @(negedge bus_clk);
            bus_select  = 1'b1;
            bus_address = 5'(address);
            @(negedge bus_clk);
            bus_select  = 1'b0;
            check();
        end

        // Enabled: bias wait, then the band search starts
        @(negedge bus_clk);
        {bus_select, bus_write, bus_address, bus_write_data} = {1'b1, 1'b1, 5'd0, 32'd9};
        @(negedge bus_clk);
        {bus_select, bus_write} = 2'b00;
        repeat (200) @(negedge bus_clk) check();

        $display("reset_unknowns = %0d", $countones(unknown));
        if (unknown != '0) begin
            $display("unknown output bits: %b", unknown);
            $fatal(1, "unknown outputs after reset");
        end
        $finish(0);
    end

endmodule
