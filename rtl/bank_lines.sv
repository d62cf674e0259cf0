// Line flip-flops of the analog blocks

`timescale 1ps / 1ps

// Every line into the analog blocks leaves a flip-flop of its own, so the
// lines of one change switch together. Both outcomes of the next decision
// are decoded a cycle ahead from the registered state, and the decision
// selects between them at each flip-flop. The decision reaches them through
// copies of the falling-edge capture of early, each serving a few units,
// which keeps the decode out of the half-cycle path.
module bank_lines #(
    parameter int          COPIES        = 8,
    parameter logic [5:0]  PRESET_COARSE = 6'd32,
    parameter logic [42:0] PRESET_ON     = '0,
    parameter logic        PRESET_EN     = 1'b0,
    parameter logic        PRESET_DIV    = 1'b0,
    parameter logic        PRESET_EARLY  = 1'b0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        filter_runs,
    input  logic [5:0]  coarse_next,
    input  logic [5:0]  fine_up,
    input  logic [5:0]  fine_down,
    input  logic        prop_up,
    input  logic        prop_down,
    input  logic        en_next,
    input  logic        div_rst_n_next,
    output logic [5:0]  coarse,
    output logic [42:0] on_units,
    output logic [42:0] off_units,
    output logic        en,
    output logic        div_rst_n
);

    localparam int UNITS = fine_units::UNITS;

    logic [UNITS-1:0]  on_up;
    logic [UNITS-1:0]  on_down;
    logic [COPIES-1:0] decision;
    logic [COPIES-1:0] select;

    // Decode both outcomes
    assign on_up   = fine_units::live(fine_up, prop_up, coarse_next[5:3]);
    assign on_down = fine_units::live(fine_down, prop_down, coarse_next[5:3]);

    // Capture early on the falling edge, once for each group of units
    // keep stops synthesis from merging the copies into one flip-flop.
    for (genvar c = 0; c < COPIES; c++) begin : capture
        (* keep *)
        always_ff @(negedge ref_clk or negedge rst_n) begin
            if (!rst_n) decision[c] <= PRESET_EARLY;
            else        decision[c] <= early;
        end
    end

    // Take the decision only while the filter runs
    // Otherwise both outcomes are equal, and the gate keeps an undecided
    // capture out of the lines.
    assign select = decision & {COPIES{filter_runs}};

    // Select each unit's lines by the decision
    // keep also holds the on and off flip-flops that share their input with
    // a register elsewhere in the logic.
    for (genvar k = 0; k < UNITS; k++) begin : unit
        localparam int COPY = k * COPIES / UNITS;

        (* keep *)
        always_ff @(posedge ref_clk or negedge rst_n) begin
            if (!rst_n) begin
                on_units[k]  <= PRESET_ON[k];
                off_units[k] <= !PRESET_ON[k];
            end else begin
                on_units[k]  <= select[COPY] ? on_up[k] : on_down[k];
                off_units[k] <= select[COPY] ? !on_up[k] : !on_down[k];
            end
        end
    end

    // Register the coarse code and the controls
    (* keep *)
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse    <= PRESET_COARSE;
            en        <= PRESET_EN;
            div_rst_n <= PRESET_DIV;
        end else begin
            coarse    <= coarse_next;
            en        <= en_next;
            div_rst_n <= div_rst_n_next;
        end
    end

endmodule
