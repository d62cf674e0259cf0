// Late select of one line's next level

`timescale 1ps / 1ps

// The four levels are decoded a cycle ahead, and the late signals pick one
// just ahead of the line's flip-flop. In the flow the pick is the kit's
// four-input multiplexer, which synthesis keeps whole, so the decode cannot
// be moved behind the late signals. The flow defines SPILC_KIT_CELLS.
module line_select (
    input  logic [3:0] levels,
    input  logic       decision,
    input  logic       load,
    output logic       level
);

`ifdef SPILC_KIT_CELLS
    sg13g2_mux4_1 pick (
        .A0 (levels[0]),
        .A1 (levels[1]),
        .A2 (levels[2]),
        .A3 (levels[3]),
        .S0 (decision),
        .S1 (load),
        .X  (level)
    );
`else
    assign level = levels[{load, decision}];
`endif

endmodule
