// Line flip-flops of the analog blocks

`timescale 1ps / 1ps

// Every line into the analog blocks leaves a flip-flop of its own, so the
// lines of one change switch together. Both outcomes of the next decision
// are decoded a cycle ahead from the registered state, with the search's
// code and with the filter's, and the late signals select between them at
// each flip-flop: the decision, through copies of the falling-edge capture
// of early, each serving a few units, and div8's unused state and the lock
// flag, which end the filter's run. The decode so stays out of the
// half-cycle paths.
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
    input  logic        load_base,
    input  logic        load_if_unused,
    input  logic        load_if_lost,
    input  logic        div_unused,
    input  logic        lock_found,
    input  logic [5:0]  coarse_next,
    input  logic [5:0]  search_fine,
    input  logic [5:0]  filter_up,
    input  logic [5:0]  filter_down,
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

    // Drive of each unit's line cells, by its lines' load
    // The drawn bank's lines carry 5 to 282 fF (.ac at typ of its extraction),
    // and 20 fF of route come on top: up to 80 fF take drive 8 (sg13g2_buf_8
    // or inv_8), and the rest drive 16 (HEAVY: buf_16 or inv_16), which keep
    // the edges within 60 to 160 ps at slow. Unit 0 is the lowest bit.
    localparam logic [UNITS-1:0] HEAVY  = 43'b0111110011101111100111111111011101111110111;

    logic [UNITS-1:0]  search_up;
    logic [UNITS-1:0]  search_down;
    logic [UNITS-1:0]  filter_on_up;
    logic [UNITS-1:0]  filter_on_down;
    logic [COPIES-1:0] decision;
    logic [COPIES-1:0] select;
    logic              load;

    // Decode both outcomes of the decision, with the search's code and with the filter's
    assign search_up      = fine_units::live(search_fine, prop_up, coarse_next[5:3]);
    assign search_down    = fine_units::live(search_fine, prop_down, coarse_next[5:3]);
    assign filter_on_up   = fine_units::live(filter_up, prop_up, coarse_next[5:3]);
    assign filter_on_down = fine_units::live(filter_down, prop_down, coarse_next[5:3]);

    // Take the search's code when a late flag ends the filter's run
    assign load = load_base || (load_if_unused && div_unused) || (load_if_lost && !lock_found);

    // Capture early on the falling edge, once for each group of units
    // keep stops synthesis from merging the copies with each other and with
    // the capture that the filter reads.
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

    // Select each unit's lines by the decision and the load
    for (genvar k = 0; k < UNITS; k++) begin : unit
        localparam int COPY = k * COPIES / UNITS;

        logic on_next;
        logic off_next;

        line_select on_pick (
            .levels   ({search_up[k], search_down[k], filter_on_up[k], filter_on_down[k]}),
            .decision (select[COPY]),
            .load     (load),
            .level    (on_next)
        );

        line_select off_pick (
            .levels   ({!search_up[k], !search_down[k], !filter_on_up[k], !filter_on_down[k]}),
            .decision (select[COPY]),
            .load     (load),
            .level    (off_next)
        );

        line_flop #(.RESET(PRESET_ON[k]), .DRIVE(HEAVY[k] ? 16 : 8)) on_line (
            .ref_clk (ref_clk),
            .rst_n   (rst_n),
            .d       (on_next),
            .d_n     (off_next),
            .q       (on_units[k])
        );

        line_flop #(.RESET(!PRESET_ON[k]), .DRIVE(HEAVY[k] ? 16 : 8)) off_line (
            .ref_clk (ref_clk),
            .rst_n   (rst_n),
            .d       (off_next),
            .d_n     (on_next),
            .q       (off_units[k])
        );
    end

    // Register the coarse code and the controls
    for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : coarse_bit
        line_flop #(.RESET(PRESET_COARSE[bit_index])) line (
            .ref_clk (ref_clk),
            .rst_n   (rst_n),
            .d       (coarse_next[bit_index]),
            .d_n     (!coarse_next[bit_index]),
            .q       (coarse[bit_index])
        );
    end

    line_flop #(.RESET(PRESET_EN)) en_line (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .d       (en_next),
        .d_n     (!en_next),
        .q       (en)
    );

    line_flop #(.RESET(PRESET_DIV)) div_line (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .d       (div_rst_n_next),
        .d_n     (!div_rst_n_next),
        .q       (div_rst_n)
    );

endmodule
