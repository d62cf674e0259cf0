// Start-up sequencer

`timescale 1ps / 1ps

// Bias settles for 1 us, and the watchdog allows 16 us of acquisition.
// PRESET_STATE and PRESET_CHANGES let a co-simulation start in a later state
// (acquire or track after a search taken as done); their defaults are the
// reset state.
module spilc_seq #(
    parameter int         BIAS_CYCLES     = 128,
    parameter int         RELEASE_CYCLES  = 8,
    parameter int         WATCHDOG_CYCLES = 2000,
    parameter logic [3:0] PRESET_STATE    = 4'd0,
    parameter logic [3:0] PRESET_CHANGES  = 4'd0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        override,
    input  logic [5:0]  manual_coarse,
    input  logic [5:0]  manual_fine,
    input  logic        decision_changed,
    input  logic        lock_found,
    input  logic        search_fine_phase,
    input  logic        search_done,
    input  logic        search_dead,
    input  logic        search_rail_low,
    input  logic        search_rail_high,
    input  logic [5:0]  search_coarse_code,
    input  logic [11:0] search_check_count,
    input  logic        div_unused,
    output logic        search_start,
    output logic        search_coarse,
    output logic        search_fine,
    output logic [5:0]  coarse_start,
    output logic [5:0]  fine_start,
    output logic        core_enable,
    output logic        div_rst_n,
    output logic        ignore_div,
    output logic        ignore_div_fall,
    output logic        filter_load,
    output logic        load_base,
    output logic        load_if_unused,
    output logic        load_if_lost,
    output logic        core_enable_next,
    output logic        div_rst_n_next,
    output logic        pull_in,
    output logic        track,
    output logic        lock_enable,
    output logic [3:0]  state,
    output logic        locked,
    output logic        lost,
    output logic        fail,
    output logic        dead
);

    // Count at 4.0 GHz over a search window, and the counts it may miss by
    localparam int TARGET    = 2048;
    localparam int TOLERANCE = 2;

    typedef enum logic [3:0] {
        OFF           = 4'd0,
        ENABLE        = 4'd1,
        BIAS_SETTLE   = 4'd2,
        DIV_RELEASE   = 4'd3,
        COARSE_SEARCH = 4'd4,
        FINE_SEARCH   = 4'd5,
        ACQUIRE       = 4'd6,
        PULL_IN       = 4'd7,
        TRACK         = 4'd8,
        LOCKED        = 4'd9,
        LOST          = 4'd10,
        FAIL          = 4'd11
    } state_t;

    // Registered outputs as the preset state drives them
    localparam state_t PRESET     = state_t'(PRESET_STATE);
    localparam logic   PRESET_ON  = PRESET != OFF;
    localparam logic   PRESET_DIV = PRESET != OFF && PRESET != ENABLE && PRESET != BIAS_SETTLE;

    state_t      current;
    state_t      current_next;
    logic [10:0] timer_next;
    logic [3:0]  changes_next;
    logic        repeated_next;
    logic        stepped_next;
    logic        cold_next;
    logic        search_start_next;
    logic        search_coarse_next;
    logic        search_fine_next;
    logic [5:0]  coarse_start_next;
    logic [5:0]  fine_start_next;
    logic        lost_next;
    logic        dead_next;
    logic        watchdog_end;
    logic        search_ends;
    logic [10:0] timer;
    logic [3:0]  changes;
    logic        repeated;
    logic        stepped;
    logic        cold;
    logic        in_locked;
    logic        acquiring;
    logic        count_off;
    logic        step_up;
    logic        step_down;
    logic        div_running;
    logic        div_released;
    logic        div_released_before;
    int          error;

    // Judge the search's result
    always_comb begin
        error     = int'(search_check_count) - TARGET;
        count_off = error > TOLERANCE || error < -TOLERANCE;
        step_up   = search_rail_high && search_coarse_code != 6'd63 && !stepped;
        step_down = search_rail_low && search_coarse_code != 6'd0 && !stepped;
        acquiring = current == ACQUIRE || current == PULL_IN || current == TRACK;
    end

    // Run the states
    // A repeated search after the watchdog is of the same kind as the search
    // that preceded it: the whole search from a cold start, the fine search
    // after a loss of lock. A fine search that ends on a rail, which the band
    // search takes as its last 8 codes at either end, moves coarse by one band
    // once and searches fine again, so clk_out never leaves the two
    // neighbouring bands while it clocks the SoC.
    always_comb begin
        current_next       = current;
        timer_next         = timer;
        changes_next       = changes;
        repeated_next      = repeated;
        stepped_next       = stepped;
        cold_next          = cold;
        search_coarse_next = search_coarse;
        search_fine_next   = search_fine;
        coarse_start_next  = coarse_start;
        fine_start_next    = fine_start;
        lost_next          = lost;
        dead_next          = dead;
        search_start_next  = 1'b0;

        if (!enable) begin
            current_next = OFF;
        end else begin
            case (current)
                OFF: begin
                    current_next  = ENABLE;
                    repeated_next = 1'b0;
                    lost_next     = 1'b0;
                    dead_next     = 1'b0;
                end

                ENABLE: begin
                    current_next = BIAS_SETTLE;
                    timer_next   = '0;
                end

                BIAS_SETTLE: begin
                    timer_next = timer + 11'd1;
                    if (int'(timer) == BIAS_CYCLES - 1) begin
                        current_next = DIV_RELEASE;
                        timer_next   = '0;
                    end
                end

                DIV_RELEASE: begin
                    timer_next = timer + 11'd1;
                    if (int'(timer) == RELEASE_CYCLES - 1) begin
                        current_next       = COARSE_SEARCH;
                        cold_next          = 1'b1;
                        stepped_next       = 1'b0;
                        search_start_next  = 1'b1;
                        search_coarse_next = !override;
                        search_fine_next   = !override;
                        coarse_start_next  = manual_coarse;
                        fine_start_next    = manual_fine;
                    end
                end

                COARSE_SEARCH, FINE_SEARCH: begin
                    if (search_fine_phase) current_next = FINE_SEARCH;

                    if (search_start) begin
                        // Wait for the search to take its start
                    end else if (search_done && search_dead) begin
                        current_next = FAIL;
                        dead_next    = 1'b1;
                    end else if (search_done && (step_up || step_down)) begin
                        current_next       = FINE_SEARCH;
                        stepped_next       = 1'b1;
                        search_start_next  = 1'b1;
                        search_coarse_next = 1'b0;
                        search_fine_next   = 1'b1;
                        coarse_start_next  = step_up ? search_coarse_code + 6'd1
                                                     : search_coarse_code - 6'd1;
                    end else if (search_done && count_off) begin
                        current_next = FAIL;
                    end else if (search_done) begin
                        current_next = ACQUIRE;
                        timer_next   = '0;
                        changes_next = '0;
                    end
                end

                LOCKED: begin
                    if (!lock_found) begin
                        current_next = LOST;
                        lost_next    = 1'b1;
                    end
                end

                LOST: begin
                    current_next       = FINE_SEARCH;
                    cold_next          = 1'b0;
                    stepped_next       = 1'b0;
                    search_start_next  = 1'b1;
                    search_coarse_next = 1'b0;
                    search_fine_next   = !override;
                    coarse_start_next  = override ? manual_coarse : search_coarse_code;
                    fine_start_next    = manual_fine;
                end

                FAIL: begin
                    // Hold until enable falls
                end

                default: begin
                    // Acquire, pull-in and track under the watchdog
                    // A reset of div8 from an unused state moves its edge
                    // by up to half a reference cycle, which the track
                    // gear cannot slew, so acquisition starts again after
                    // a fine search, as after a loss of lock.
                    timer_next = timer + 11'd1;
                    if (decision_changed && current != TRACK) begin
                        changes_next = changes + 4'd1;
                        if (changes == 4'd15 && current == ACQUIRE) current_next = PULL_IN;
                        if (changes == 4'd15 && current == PULL_IN) current_next = TRACK;
                    end

                    if (div_unused) begin
                        current_next = LOST;
                    end else if (current == TRACK && lock_found) begin
                        current_next  = LOCKED;
                        repeated_next = 1'b0;
                    end else if (int'(timer) == WATCHDOG_CYCLES - 1 && repeated) begin
                        current_next = FAIL;
                    end else if (int'(timer) == WATCHDOG_CYCLES - 1) begin
                        if (cold) current_next = COARSE_SEARCH;
                        else      current_next = FINE_SEARCH;
                        repeated_next      = 1'b1;
                        stepped_next       = 1'b0;
                        search_start_next  = 1'b1;
                        search_coarse_next = cold && !override;
                        search_fine_next   = !override;
                        coarse_start_next  = override ? manual_coarse : search_coarse_code;
                        fine_start_next    = manual_fine;
                    end
                end
            endcase
        end
    end

    // Register the state
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            current       <= PRESET;
            timer         <= '0;
            changes       <= PRESET_CHANGES;
            repeated      <= 1'b0;
            stepped       <= 1'b0;
            cold          <= 1'b1;
            search_start  <= 1'b0;
            search_coarse <= 1'b0;
            search_fine   <= 1'b0;
            coarse_start  <= '0;
            fine_start    <= '0;
            lost          <= 1'b0;
            dead          <= 1'b0;
        end else begin
            current       <= current_next;
            timer         <= timer_next;
            changes       <= changes_next;
            repeated      <= repeated_next;
            stepped       <= stepped_next;
            cold          <= cold_next;
            search_start  <= search_start_next;
            search_coarse <= search_coarse_next;
            search_fine   <= search_fine_next;
            coarse_start  <= coarse_start_next;
            fine_start    <= fine_start_next;
            lost          <= lost_next;
            dead          <= dead_next;
        end
    end

    // Drive the loop from the state
    always_comb begin
        state            = current;
        filter_load      = !(acquiring || current == LOCKED);
        pull_in          = current == PULL_IN;
        track            = current == TRACK || current == LOCKED;
        lock_enable      = current == TRACK || current == LOCKED;
    end

    // Tell the line flip-flops when the search's code drives the lines next
    // The search's code drives them next when load_base is set, when div8's
    // state is unused and load_if_unused is set, or when lock_found is clear
    // and load_if_lost is set. div8's falling-edge samples and the lock
    // detector's flag come half a cycle late, so they meet the registered
    // state's part only at the line flip-flops, as the decision does. The
    // gear changes keep the filter running and are left out.
    always_comb begin
        watchdog_end   = int'(timer) == WATCHDOG_CYCLES - 1;
        search_ends    = (current == COARSE_SEARCH || current == FINE_SEARCH) && !search_start && search_done
                         && !search_dead && !step_up && !step_down && !count_off;
        load_base      = !enable || (!acquiring && current != LOCKED && !search_ends)
                         || ((current == ACQUIRE || current == PULL_IN) && watchdog_end);
        load_if_unused = enable && acquiring;
        load_if_lost   = enable && (current == LOCKED || (current == TRACK && watchdog_end));
    end

    // Register the outputs that leave the logic
    // A decode of the state could glitch while several state bits change,
    // and div_rst_n resets div8 asynchronously. locked also falls with
    // lock_found at once, a cycle ahead of the state. A sampled state outside
    // div8's Johnson cycle and every loss of lock reset div8 for one cycle,
    // because a ring in its unused cycle reads as counting at 4 GHz and never
    // leaves it alone.
    assign div_running      = current != OFF && current != ENABLE && current != BIAS_SETTLE;
    assign core_enable_next = current != OFF;
    assign div_rst_n_next   = div_running && !div_unused && current != LOST;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            core_enable <= PRESET_ON;
            div_rst_n   <= PRESET_DIV;
            in_locked   <= PRESET == LOCKED;
            fail        <= PRESET == FAIL;
        end else begin
            core_enable <= core_enable_next;
            div_rst_n   <= div_rst_n_next;
            in_locked   <= current == LOCKED;
            fail        <= current == FAIL;
        end
    end

    // Keep div_rst_n of the two cycles before
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            div_released        <= PRESET_DIV;
            div_released_before <= PRESET_DIV;
        end else begin
            div_released        <= div_rst_n;
            div_released_before <= div_released;
        end
    end

    // Mark the edges that read a reset's samples
    // The judgements from the fall of div_rst_n to the third sampling edge
    // after its release read samples of div8 held at 0000. ignore_div marks
    // those on ref's rising edges and ignore_div_fall those on its falling
    // edges.
    assign ignore_div      = !div_rst_n || !div_released;
    assign ignore_div_fall = ignore_div || !div_released_before;

    assign locked = in_locked && lock_found;

endmodule
