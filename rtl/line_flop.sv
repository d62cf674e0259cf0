// Flip-flop of one line into the analog blocks

`timescale 1ps / 1ps

// Every line leaves the output Q of the kit's flip-flop with both a set and a
// clear, its scan input held off, so that lines of either reset level
// switch through the same output stage. A flip-flop with a clear alone would
// need an inverter, or its inverted output, for a line that resets high, and
// that output is 85 ps faster at slow. The flow defines SPILC_KIT_CELLS;
// simulation and the tests take the behavioural flip-flop.
module line_flop #(
    parameter logic RESET = 1'b0
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

`ifdef SPILC_KIT_CELLS
    sg13g2_sdfbbp_1 flop (
        .CLK     (ref_clk),
        .D       (d),
        .SCD     (1'b0),
        .SCE     (1'b0),
        .SET_B   (RESET ? rst_n : 1'b1),
        .RESET_B (RESET ? 1'b1 : rst_n),
        .Q       (q),
        .Q_N     ()
    );
`else
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) q <= RESET;
        else        q <= d;
    end
`endif

endmodule
