// Gating of the fine bank's units

`timescale 1ps / 1ps

module fine_decode (
    input  logic [5:0]  fine,
    input  logic        prop,
    input  logic [5:3]  coarse,
    output logic [26:0] on_units,
    output logic [26:0] off_units
);

    logic [6:0] word;

    assign word = {prop, fine};

    // Gate each coarse group by its coarse bit
    // Group 3 has no prop unit: a quarter unit is too small to draw there.
    assign on_units = {word & {7{coarse[5]}},
                       word & {7{coarse[4]}},
                       fine & {6{coarse[3]}},
                       word};

    assign off_units = ~on_units;

endmodule
