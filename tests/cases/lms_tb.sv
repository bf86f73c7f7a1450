// LMS and modulator against a DTC with uneven stages and a bang-bang loop, read by tests/test_logic.py

`timescale 1ps / 1ps

module lms_tb;

    parameter int  N        = 23;
    parameter int  FRAC     = 19661;
    parameter int  GAIN     = 29696;
    parameter real T_VCO    = 171.0;
    parameter real LSB      = 1.35;
    parameter real STAGE_ERROR_0 = 0.0;
    parameter real STAGE_ERROR_3 = 0.0;
    parameter real STAGE_ERROR_6 = 0.0;
    parameter real STAGE_ERROR_7 = 0.0;
    parameter real OFFSET   = 0.0;
    parameter real NOISE    = 1.0;
    parameter int  CYCLES   = 100000;
    parameter bit  MEASURED = 1'b0;

    logic         div_clk = 1'b0;
    logic         rst_n;
    logic         early = 1'b0;
    logic [3:0]   p;
    logic [7:0]   code;
    logic         code_saturated, code_upper, code_high, code_low;
    logic [191:0] weights;
    logic [21:0]  lift;
    logic [127:0] gains;
    logic         cal_fail;

    lms lms (
        .div_clk(div_clk), .div_rst_n(rst_n), .clear(1'b0), .run(1'b1), .measured(MEASURED), .ref_lost(1'b0), .frac(16'(FRAC)), .mu(4'd8),
        .early(early), .code(code), .code_saturated(code_saturated), .code_upper(code_upper),
        .code_high(code_high), .code_low(code_low), .weights(weights), .lift(lift), .gains(gains),
        .cal_fail(cal_fail));

    modulator #(.GAIN_RESET(16'(GAIN))) modulator (
        .div_clk(div_clk), .rst_n(rst_n), .active(1'b1), .run(1'b1), .n_int(5'(N)), .frac(16'(FRAC)),
        .gain(16'(GAIN)), .weights(weights), .lift(lift), .p(p), .code(code),
        .code_saturated(code_saturated), .code_upper(code_upper), .code_high(code_high), .code_low(code_low));

    // DTC stage delays in ps
    real stage_delay [8];

    initial
        for (int stage = 0; stage < 8; stage++)
            stage_delay[stage] = LSB * 2.0 ** stage * (1.0 + (stage == 0 ? STAGE_ERROR_0 :
                                                              stage == 3 ? STAGE_ERROR_3 :
                                                              stage == 6 ? STAGE_ERROR_6 :
                                                              stage == 7 ? STAGE_ERROR_7 : 0.0));

    function automatic real delay_of(input logic [7:0] bits);
        real total = 0.0;
        for (int stage = 0; stage < 8; stage++) if (bits[stage]) total += stage_delay[stage];
        return total;
    endfunction

    // Edge times in ps: the divider from the moduli, the reference through the DTC.
    // The loop is a bang-bang integrator on the divider phase, and the sampler
    // sees the error through its own offset.
    real reference_period, divider_time, phase, error;
    int  seed = 7;
    logic [1:0] early_pipe;

    initial begin
        reference_period = T_VCO * (N + FRAC / 65536.0);
        divider_time = 0.0;
        phase = 0.0;
        early_pipe = 2'b00;
        #100 rst_n = 1'b0;
        #10000 rst_n = 1'b1;
        for (int edge_index = 1; edge_index <= CYCLES; edge_index++) begin
            #1000 div_clk = 1'b1;
            #1 early = early_pipe[1];

            // p and code are now those written on this edge, for divider edge
            // k + 1 and the reference edge that goes with it. The sampler's bit
            // for that edge comes out after edge k + 2.
            divider_time += (16 + p) * T_VCO;
            error = divider_time + phase - (edge_index * reference_period + delay_of(code))
                    + NOISE * $dist_normal(seed, 0, 1000) / 1000.0;
            early_pipe = {early_pipe[0], error + OFFSET < 0.0};
            phase += (error < 0.0) ? 0.05 : -0.05;

            #1999 div_clk = 1'b0;
            #1000;
        end
        for (int stage = 0; stage < 8; stage++)
            $display("weight %0d %0d %f", stage, gains[stage * 16 +: 16],
                     stage_delay[stage] / (T_VCO / (GAIN / 256.0)));
        $display("cal_fail %b", cal_fail);
        $finish(0);
    end

endmodule
