// Loop logic top

`timescale 1ps / 1ps

// The presets are the reset values of the loop's state. Their defaults are the
// product's own, and a co-simulation changes them to start from a settled loop.
module spilc_top #(
    parameter logic [3:0]  PRESET_STATE           = 4'd0,
    parameter logic        PRESET_ENABLE          = 1'b0,
    parameter logic [5:0]  PRESET_COARSE          = 6'd32,
    parameter logic [5:0]  PRESET_SEARCH_FINE     = 6'd12,
    parameter logic [3:0]  PRESET_ACQUIRE_CHANGES = 4'd0,
    parameter logic [13:0] PRESET_INTEGRAL        = 14'd8192,
    parameter logic [7:0]  PRESET_SIGMA_DELTA     = 8'd0,
    parameter logic [5:0]  PRESET_FINE            = PRESET_INTEGRAL[13:8],
    parameter logic        PRESET_PROP            = 1'b0,
    parameter logic        PRESET_LOCKED          = 1'b0,
    parameter logic [7:0]  PRESET_STABLE_COUNT    = 8'd0,
    parameter logic [13:0] PRESET_ANCHOR          = 14'd8192,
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
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        en,
    output logic        div_rst_n,
    output logic [5:0]  coarse,
    output logic [5:0]  fine,
    output logic        prop,
    output logic [42:0] on_units,
    output logic [42:0] off_units,
    output logic        locked,
    output logic        fail
);

    // Line levels as the preset state drives them
    // The sequencer's states 6 to 9 (acquire, pull-in, track, locked) run the
    // filter's code, the others the search's; states 0 to 2 (off, enable,
    // bias settling) hold div8 in reset, and state 0 the core.
    localparam logic        PRESET_RUNS      = PRESET_STATE >= 4'd6 && PRESET_STATE <= 4'd9;
    localparam logic [5:0]  PRESET_LINE_FINE = PRESET_RUNS ? PRESET_FINE : PRESET_SEARCH_FINE;
    localparam logic [42:0] PRESET_ON        = fine_units::live(PRESET_LINE_FINE, PRESET_PROP,
                                                                PRESET_COARSE[5:3]);

    logic        enable;
    logic        override;
    logic [5:0]  manual_coarse;
    logic [5:0]  manual_fine;
    logic [3:0]  acquire_shift;
    logic [3:0]  pull_in_shift;
    logic [3:0]  track_shift;
    logic [9:0]  window;
    logic        decision;
    logic        decision_changed;
    logic [13:0] integral;
    logic        rail_low;
    logic        rail_high;
    logic [5:0]  filter_fine;
    logic [3:0]  div_rise;
    logic [3:0]  div_fall;
    logic        div_unused;
    logic        ignore_div;
    logic        ignore_div_fall;
    logic        lock_found;
    logic        search_start;
    logic        search_coarse;
    logic        search_fine;
    logic [5:0]  coarse_start;
    logic [5:0]  fine_start;
    logic        search_fine_phase;
    logic        search_done;
    logic        search_dead;
    logic        search_rail_low;
    logic        search_rail_high;
    logic [5:0]  search_fine_code;
    logic [11:0] count;
    logic [11:0] check_count;
    logic        filter_load;
    logic        load_base;
    logic        load_if_unused;
    logic        load_if_lost;
    logic        core_enable_next;
    logic        div_rst_n_next;
    logic [5:0]  coarse_code;
    logic [5:0]  coarse_next;
    logic [5:0]  search_fine_next;
    logic [5:0]  filter_fine_up;
    logic [5:0]  filter_fine_down;
    logic        prop_up;
    logic        prop_down;
    logic        pull_in;
    logic        track;
    logic        lock_enable;
    logic [3:0]  state;
    logic        lost;
    logic        dead;

    spilc_regs #(
        .PRESET_ENABLE (PRESET_ENABLE)
    ) registers (
        .pclk          (pclk),
        .presetn       (presetn),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .override      (override),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .acquire_shift (acquire_shift),
        .pull_in_shift (pull_in_shift),
        .track_shift   (track_shift),
        .window        (window),
        .state         (state),
        .coarse        (coarse_code),
        .fine          (fine),
        .prop          (prop),
        .integral      (integral),
        .count         (count),
        .check_count   (check_count),
        .locked        (locked),
        .lost          (lost),
        .fail          (fail),
        .dead          (dead)
    );

    spilc_seq #(
        .PRESET_STATE   (PRESET_STATE),
        .PRESET_CHANGES (PRESET_ACQUIRE_CHANGES)
    ) sequencer (
        .ref_clk            (ref_clk),
        .rst_n              (rst_n),
        .enable             (enable),
        .override           (override),
        .manual_coarse      (manual_coarse),
        .manual_fine        (manual_fine),
        .decision_changed   (decision_changed),
        .lock_found         (lock_found),
        .search_fine_phase  (search_fine_phase),
        .search_done        (search_done),
        .search_dead        (search_dead),
        .search_rail_low    (search_rail_low),
        .search_rail_high   (search_rail_high),
        .search_coarse_code (coarse_code),
        .search_check_count (check_count),
        .div_unused         (div_unused),
        .search_start       (search_start),
        .search_coarse      (search_coarse),
        .search_fine        (search_fine),
        .coarse_start       (coarse_start),
        .fine_start         (fine_start),
        .core_enable        (),
        .div_rst_n          (),
        .ignore_div         (ignore_div),
        .ignore_div_fall    (ignore_div_fall),
        .filter_load        (filter_load),
        .load_base          (load_base),
        .load_if_unused     (load_if_unused),
        .load_if_lost       (load_if_lost),
        .core_enable_next   (core_enable_next),
        .div_rst_n_next     (div_rst_n_next),
        .pull_in            (pull_in),
        .track              (track),
        .lock_enable        (lock_enable),
        .state              (state),
        .locked             (locked),
        .lost               (lost),
        .fail               (fail),
        .dead               (dead)
    );

    band_search #(
        .PRESET_COARSE (PRESET_COARSE),
        .PRESET_FINE   (PRESET_SEARCH_FINE)
    ) search (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .start         (search_start),
        .search_coarse (search_coarse),
        .search_fine   (search_fine),
        .coarse_start  (coarse_start),
        .fine_start    (fine_start),
        .div_rise      (div_rise),
        .div_fall      (div_fall),
        .ignore_div    (ignore_div),
        .div_unused    (div_unused),
        .fine_phase    (search_fine_phase),
        .done          (search_done),
        .dead          (search_dead),
        .rail_low      (search_rail_low),
        .rail_high     (search_rail_high),
        .coarse        (coarse_code),
        .fine          (search_fine_code),
        .coarse_next   (coarse_next),
        .fine_next     (search_fine_next),
        .count         (count),
        .check_count   (check_count)
    );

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
        .load          (filter_load),
        .load_code     (search_fine_code),
        .acquire_shift (acquire_shift),
        .pull_in_shift (pull_in_shift),
        .track_shift   (track_shift),
        .pull_in       (pull_in),
        .track         (track),
        .decision      (decision),
        .integral      (integral),
        .rail_low      (rail_low),
        .rail_high     (rail_high),
        .fine          (filter_fine),
        .prop          (prop),
        .fine_up       (filter_fine_up),
        .fine_down     (filter_fine_down),
        .prop_up       (prop_up),
        .prop_down     (prop_down)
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
        .enable           (lock_enable),
        .decision_changed (decision_changed),
        .integral         (integral),
        .rail_low         (rail_low),
        .rail_high        (rail_high),
        .window           (window),
        .div_state        (div_state),
        .ignore_div       (ignore_div),
        .ignore_div_fall  (ignore_div_fall),
        .div_rise         (div_rise),
        .div_fall         (div_fall),
        .div_unused       (div_unused),
        .locked           (lock_found)
    );

    // Drive fine from the search until the loop runs
    assign fine = filter_load ? search_fine_code : filter_fine;

    // Drive the lines into the analog blocks from flip-flops of their own
    // Each takes its code's next value, so every line changes on the edge
    // that changes its code.
    bank_lines #(
        .PRESET_COARSE (PRESET_COARSE),
        .PRESET_ON     (PRESET_ON),
        .PRESET_EN     (PRESET_STATE != 4'd0),
        .PRESET_DIV    (PRESET_STATE > 4'd2),
        .PRESET_EARLY  (PRESET_EARLY)
    ) lines (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .early          (early),
        .filter_runs    (!filter_load),
        .load_base      (load_base),
        .load_if_unused (load_if_unused),
        .load_if_lost   (load_if_lost),
        .div_unused     (div_unused),
        .lock_found     (lock_found),
        .coarse_next    (coarse_next),
        .search_fine    (search_fine_next),
        .filter_up      (filter_fine_up),
        .filter_down    (filter_fine_down),
        .prop_up        (prop_up),
        .prop_down      (prop_down),
        .en_next        (core_enable_next),
        .div_rst_n_next (div_rst_n_next),
        .coarse         (coarse),
        .on_units       (on_units),
        .off_units      (off_units),
        .en             (en),
        .div_rst_n      (div_rst_n)
    );

endmodule
