// Flip-flop of one line into the analog blocks

`timescale 1ps / 1ps

// Every line leaves the kit's flip-flop with both a set and a clear, its
// scan input held off, through its line cell, so that lines of either reset
// level switch through the same stages. The line cell is an inverter on the
// inverted output, of the drive that its line's load needs (DRIVE of 1, 4
// or 8): at that load the line's rise and fall, with the flip-flop's own,
// cross the bank switch's threshold within about 20 ps of each other, where
// sg13g2_buf_2 on the true output lets a unit's on line rise 20 to 30 ps
// after its off line falls at light loads. The flow defines SPILC_KIT_CELLS;
// simulation and the tests take the behavioural flip-flop.
module line_flop #(
    parameter logic RESET = 1'b0,
    parameter int   DRIVE = 1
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

    if (DRIVE >= 8) begin : drive_8
        sg13g2_inv_8 line_cell (.A(stored_n), .Y(q));
    end else if (DRIVE >= 4) begin : drive_4
        sg13g2_inv_4 line_cell (.A(stored_n), .Y(q));
    end else begin : drive_1
        sg13g2_inv_1 line_cell (.A(stored_n), .Y(q));
    end
`else
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) q <= RESET;
        else        q <= d;
    end
`endif

endmodule
