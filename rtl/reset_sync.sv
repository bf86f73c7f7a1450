// Reset asserted asynchronously and released on clk

`timescale 1ps / 1ps

module reset_sync #(
    parameter int STAGES = 2
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_out
);

    generate
        if (STAGES == 0) begin : direct
            assign rst_n_out = rst_n;
        end else begin : chain
            logic [STAGES-1:0] stages;

            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) stages <= '0;
                else        stages <= {stages[STAGES-2:0], 1'b1};

            assign rst_n_out = stages[STAGES-1];
        end
    endgenerate

endmodule
