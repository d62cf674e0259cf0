// Loop core with preset states

`timescale 1ps / 1ps

module spilc_logic #(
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
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [3:0]  div_state,
    output logic [5:0]  coarse,
    output logic [5:0]  fine,
    output logic        prop,
    output logic        locked,
    output logic        track,
    output logic [13:0] integral
);

    logic       decision;
    logic       decision_changed;
    logic       rail_low;
    logic       rail_high;
    logic [3:0] acquire_changes;
    logic       pull_in;
    logic [3:0] div_rise;
    logic [3:0] div_fall;

    // Hold coarse at its preset
    assign coarse = PRESET_COARSE;

    early_capture #(
        .PRESET_EARLY    (PRESET_EARLY),
        .PRESET_PREVIOUS (PRESET_PREVIOUS)
    ) capture (
        .ref_clk          (ref_clk),
        .rst_n            (rst_n),
        .early            (early),
        .decision         (decision),
        .decision_changed (decision_changed)
    );

    bb_filter #(
        .PRESET_INTEGRAL    (PRESET_INTEGRAL),
        .PRESET_SIGMA_DELTA (PRESET_SIGMA_DELTA),
        .PRESET_FINE        (PRESET_FINE),
        .PRESET_PROP        (PRESET_PROP)
    ) filter (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .load          (1'b0),
        .load_code     (6'd0),
        .acquire_shift (4'd3),
        .pull_in_shift (4'd5),
        .track_shift   (4'd6),
        .pull_in       (pull_in),
        .track         (track),
        .decision      (decision),
        .integral      (integral),
        .rail_low      (rail_low),
        .rail_high     (rail_high),
        .fine          (fine),
        .prop          (prop)
    );

    lock_detect #(
        .PRESET_LOCKED       (PRESET_LOCKED),
        .PRESET_STABLE_COUNT (PRESET_STABLE_COUNT),
        .PRESET_ANCHOR       (PRESET_ANCHOR),
        .PRESET_RUN_LENGTH   (PRESET_RUN_LENGTH),
        .PRESET_RAIL_COUNT   (PRESET_RAIL_COUNT),
        .PRESET_DIV_SAMPLED  (PRESET_DIV_SAMPLED),
        .PRESET_DIV_AT_LOCK  (PRESET_DIV_AT_LOCK)
    ) lock (
        .ref_clk          (ref_clk),
        .rst_n            (rst_n),
        .enable           (track),
        .decision_changed (decision_changed),
        .integral         (integral),
        .rail_low         (rail_low),
        .rail_high        (rail_high),
        .window           (10'd256),
        .div_state        (div_state),
        .div_rise         (div_rise),
        .div_fall         (div_fall),
        .locked           (locked)
    );

    // Shift gears from acquire through pull-in to track
    // Sixteen sign changes in a gear mean the loop has crossed lock often
    // enough for the next gear's slower gains. The pull-in gear keeps the
    // handoff to track inside the quarter code that prop can correct, because
    // a noiseless bang-bang loop with a larger error stays in a wide limit
    // cycle.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            pull_in         <= PRESET_PULL_IN;
            track           <= PRESET_TRACK;
            acquire_changes <= PRESET_ACQUIRE_CHANGES;
        end else if (!track && decision_changed) begin
            acquire_changes <= acquire_changes + 4'd1;
            if (acquire_changes == 4'd15) begin
                pull_in <= !pull_in;
                track   <= pull_in;
            end
        end
    end

endmodule
