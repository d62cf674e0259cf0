// Flip-flop of one line into the analog blocks

`timescale 1ps / 1ps

// Every line leaves the kit's reset flip-flop sg13g2_dfrbpq_2, whose output
// rises and falls within 10 ps of each other at both Liberty corners (the set
// and clear flip-flop sg13g2_sdfbbp_1 rises 89 ps late at slow), through a
// line cell of the drive that its line's load needs (DRIVE of 8 or 16). A
// line that resets low takes sg13g2_buf_8 or buf_16 on the stored level; a
// line that resets high stores its complement, d_n, which also resets low,
// and takes sg13g2_inv_8 or inv_16. Both cells rise and fall within about
// 10 ps of each other at their loads, with edges of 60 to 160 ps at slow,
// so a line's rise and fall cross any level of the bank switch's gate in
// step: the kick of a change and its return follows the difference between
// them (Design failures, Capacitance switched in later than out). The
// caller gives d_n, the complement of d, so that no inverter sits between
// the late select and the flip-flop. The flow defines SPILC_KIT_CELLS;
// simulation and the tests take the behavioural flip-flop.
module line_flop #(
    parameter logic RESET = 1'b0,
    parameter int   DRIVE = 8
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic d,
    input  logic d_n,
    output logic q
);

`ifdef SPILC_KIT_CELLS
    logic stored;

    sg13g2_dfrbpq_2 flop (
        .CLK     (ref_clk),
        .D       (RESET ? d_n : d),
        .RESET_B (rst_n),
        .Q       (stored)
    );

    if (RESET) begin : resets_high
        if (DRIVE >= 16) begin : drive_16
            sg13g2_inv_16 line_cell (.A(stored), .Y(q));
        end else begin : drive_8
            sg13g2_inv_8 line_cell (.A(stored), .Y(q));
        end
    end else begin : resets_low
        if (DRIVE >= 16) begin : drive_16
            sg13g2_buf_16 line_cell (.A(stored), .X(q));
        end else begin : drive_8
            sg13g2_buf_8 line_cell (.A(stored), .X(q));
        end
    end
`else
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) q <= RESET;
        else        q <= d;
    end
`endif

endmodule
