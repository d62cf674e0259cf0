// Gating of the fine bank's units

`timescale 1ps / 1ps

// Unit k of the bank is live when its on line is high. Each group holds units
// for fine bits 0 to 2, seven 8-code units driven as a thermometer of
// fine[5:3], and a prop unit, and each coarse group is gated by its coarse
// bit. Group 3 has no prop unit: a quarter unit is too small to draw there.
package fine_units;

    localparam int UNITS = 43;

    // Live units of one group
    function automatic logic [10:0] group_live(input logic [5:0] fine, input logic prop);
        logic [6:0] thermometer;
        for (int j = 0; j < 7; j++) thermometer[j] = fine[5:3] > 3'(j);
        return {prop, thermometer, fine[2:0]};
    endfunction

    // Live units of the whole bank
    function automatic logic [UNITS-1:0] live(input logic [5:0] fine, input logic prop,
                                              input logic [5:3] coarse);
        logic [10:0] group;
        group = group_live(fine, prop);
        return {group & {11{coarse[5]}}, group & {11{coarse[4]}}, group[9:0] & {10{coarse[3]}}, group};
    endfunction

endpackage

module fine_decode (
    input  logic [5:0]  fine,
    input  logic        prop,
    input  logic [5:3]  coarse,
    output logic [42:0] on_units,
    output logic [42:0] off_units
);

    assign on_units  = fine_units::live(fine, prop, coarse);
    assign off_units = ~on_units;

endmodule
