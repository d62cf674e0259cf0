// Flip-flop of one line into the analog blocks

`timescale 1ps / 1ps

// Every line leaves the kit's flip-flop with both a set and a clear, its
// scan input held off, through its line cell, so that lines of either reset
// level switch through the same stages. The line cell is sg13g2_inv_1 on the
// inverted output: at the line's load its rise and fall cross the bank
// switch's threshold within a few ps of each other when the flip-flop's own
// rise and fall are added, where sg13g2_buf_2 on the true output lets a
// unit's on line rise 20 to 30 ps after its off line falls. The flow defines
// SPILC_KIT_CELLS; simulation and the tests take the behavioural flip-flop.
module line_flop #(
    parameter logic RESET = 1'b0
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

`ifdef SPILC_KIT_CELLS
    logic stored_n;

    sg13g2_sdfbbp_1 flop (
        .CLK     (ref_clk),
        .D       (d),
        .SCD     (1'b0),
        .SCE     (1'b0),
        .SET_B   (RESET ? rst_n : 1'b1),
        .RESET_B (RESET ? 1'b1 : rst_n),
        .Q       (),
        .Q_N     (stored_n)
    );

    sg13g2_inv_1 line_cell (
        .A (stored_n),
        .Y (q)
    );
`else
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) q <= RESET;
        else        q <= d;
    end
`endif

endmodule
