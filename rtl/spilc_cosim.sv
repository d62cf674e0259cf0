// Co-simulation wrapper of the loop logic

`timescale 1ps / 1ps

// The d_cosim bridge maps its pins in port order. Icarus's co-simulation
// shim hangs on a port wider than 32 bits, so the outputs are five vectors,
// taken in declaration order: the codes, then the bank's on lines of units
// 42 to 32 and 31 to 0, then its off lines split the same way. Verilator's
// vlnggen would reorder them. The first pin of each d_cosim list is the top
// bit of the first vector, so the lines run on42 to on0, then off42 to off0.
//
// The presets put the whole logic in a loop state after a search taken as
// done: enabled, the codes found, and the sequencer in acquire, pull-in,
// track or locked as PRESET_PULL_IN, PRESET_TRACK and PRESET_LOCKED say. A
// falling edge of rst_n loads them.
module spilc_cosim #(
    parameter logic [5:0]  PRESET_COARSE          = 6'd32,
    parameter logic [13:0] PRESET_INTEGRAL        = 14'd8192,
    parameter logic [7:0]  PRESET_SIGMA_DELTA     = 8'd0,
    parameter logic [5:0]  PRESET_FINE            = PRESET_INTEGRAL[13:8],
    parameter logic        PRESET_PROP            = 1'b0,
    parameter logic        PRESET_PULL_IN         = 1'b0,
    parameter logic        PRESET_TRACK           = 1'b0,
    parameter logic [3:0]  PRESET_ACQUIRE_CHANGES = 4'd0,
    parameter logic        PRESET_LOCKED          = 1'b0,
    parameter logic [7:0]  PRESET_STABLE_COUNT    = 8'd0,
    parameter logic [13:0] PRESET_ANCHOR          = PRESET_INTEGRAL,
    parameter logic [3:0]  PRESET_RUN_LENGTH      = 4'd0,
    parameter logic [3:0]  PRESET_RAIL_COUNT      = 4'd0,
    parameter logic [3:0]  PRESET_DIV_SAMPLED     = 4'b0000,
    parameter logic [3:0]  PRESET_DIV_AT_LOCK     = PRESET_DIV_SAMPLED,
    parameter logic        PRESET_EARLY           = 1'b0,
    parameter logic        PRESET_PREVIOUS        = PRESET_EARLY
) (
    input  logic [6:0]  pins_in,
    output logic [28:0] pins_out,
    output logic [10:0] on_high,
    output logic [31:0] on_low,
    output logic [10:0] off_high,
    output logic [31:0] off_low
);

    // Sequencer states of the loop
    localparam logic [3:0] ACQUIRE = 4'd6;
    localparam logic [3:0] PULL_IN = 4'd7;
    localparam logic [3:0] TRACK   = 4'd8;
    localparam logic [3:0] LOCKED  = 4'd9;

    localparam logic [3:0] PRESET_STATE = PRESET_LOCKED  ? LOCKED  :
                                          PRESET_TRACK   ? TRACK   :
                                          PRESET_PULL_IN ? PULL_IN : ACQUIRE;

    logic        ref_clk;
    logic        rst_n;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        en;
    logic        div_rst_n;
    logic [5:0]  coarse;
    logic [5:0]  fine;
    logic        prop;
    logic        locked;
    logic        fail;
    logic        track;
    logic [13:0] integral;
    logic [42:0] on_units;
    logic [42:0] off_units;

    assign ref_clk = pins_in[6];
    assign rst_n   = pins_in[5];

    // Tie the register bus idle
    // The bus resets with the loop, so the control registers hold their
    // presets for the whole run.
    spilc_top #(
        .PRESET_STATE           (PRESET_STATE),
        .PRESET_ENABLE          (1'b1),
        .PRESET_COARSE          (PRESET_COARSE),
        .PRESET_SEARCH_FINE     (PRESET_INTEGRAL[13:8]),
        .PRESET_ACQUIRE_CHANGES (PRESET_ACQUIRE_CHANGES),
        .PRESET_INTEGRAL        (PRESET_INTEGRAL),
        .PRESET_SIGMA_DELTA     (PRESET_SIGMA_DELTA),
        .PRESET_FINE            (PRESET_FINE),
        .PRESET_PROP            (PRESET_PROP),
        .PRESET_LOCKED          (PRESET_LOCKED),
        .PRESET_STABLE_COUNT    (PRESET_STABLE_COUNT),
        .PRESET_ANCHOR          (PRESET_ANCHOR),
        .PRESET_RUN_LENGTH      (PRESET_RUN_LENGTH),
        .PRESET_RAIL_COUNT      (PRESET_RAIL_COUNT),
        .PRESET_DIV_SAMPLED     (PRESET_DIV_SAMPLED),
        .PRESET_DIV_AT_LOCK     (PRESET_DIV_AT_LOCK),
        .PRESET_EARLY           (PRESET_EARLY),
        .PRESET_PREVIOUS        (PRESET_PREVIOUS)
    ) top (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .early     (pins_in[4]),
        .div_state (pins_in[3:0]),
        .pclk      (1'b0),
        .presetn   (rst_n),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .paddr     (8'd0),
        .pwdata    (32'd0),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .en        (en),
        .div_rst_n (div_rst_n),
        .coarse    (coarse),
        .fine      (fine),
        .prop      (prop),
        .on_units  (on_units),
        .off_units (off_units),
        .locked    (locked),
        .fail      (fail)
    );

    // Read the gear and the integral inside the top
    // Both are internal to the product, and the output vector keeps its
    // fields, so they are taken by hierarchical reference.
    assign track    = top.track;
    assign integral = top.integral;

    assign pins_out = {coarse, fine, prop, locked, track, integral};
    assign {on_high, on_low}   = on_units;
    assign {off_high, off_low} = off_units;

endmodule
