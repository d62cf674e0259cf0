// Lock and loss-of-lock detection

`timescale 1ps / 1ps

module lock_detect #(
    parameter logic        PRESET_LOCKED       = 1'b0,
    parameter logic [7:0]  PRESET_STABLE_COUNT = 8'd0,
    parameter logic [13:0] PRESET_ANCHOR       = 14'd8192,
    parameter logic [3:0]  PRESET_RUN_LENGTH   = 4'd0,
    parameter logic [3:0]  PRESET_RAIL_COUNT   = 4'd0,
    parameter logic [3:0]  PRESET_DIV_SAMPLED  = 4'b0000,
    parameter logic [3:0]  PRESET_DIV_AT_LOCK  = PRESET_DIV_SAMPLED
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        decision_changed,
    input  logic [13:0] integral,
    input  logic        rail_low,
    input  logic        rail_high,
    input  logic [9:0]  window,
    input  logic [3:0]  div_state,
    input  logic        ignore_div,
    input  logic        ignore_div_fall,
    output logic [3:0]  div_rise,
    output logic [3:0]  div_fall,
    output logic        div_unused,
    output logic        locked
);

    // Johnson state four counts on, half a reference cycle at 4 GHz
    localparam logic [3:0] PRESET_DIV_FALL = ~PRESET_DIV_SAMPLED;

    logic [7:0]  stable_count;
    logic [13:0] anchor;
    logic [3:0]  run_length;
    logic [3:0]  rail_count;
    logic [3:0]  rise_meta;
    logic [3:0]  fall_meta;
    logic [3:0]  div_at_lock;
    int          drift;
    logic        long_run;
    logic        in_window;
    logic        railed;
    logic        rail_stuck;
    logic [2:0]  slip;
    logic [2:0]  half_count;
    logic        slipped;
    logic        stopped;
    logic [2:0]  fall_half;
    logic        fall_stopped;
    logic        stopped_fall;
    logic        lock_state;

    // Decode a Johnson state into its count
    // The eight legal states are thermometer codes, so the count modulo 8 is the
    // number of ones while the top bit is clear and minus that number once it is set.
    function automatic logic [2:0] johnson_count(input logic [3:0] state);
        logic [2:0] ones;
        ones = {2'b00, state[0]} + {2'b00, state[1]} + {2'b00, state[2]} + {2'b00, state[3]};
        johnson_count = state[3] ? 3'd0 - ones : ones;
    endfunction

    // Tell a Johnson state from one of the unused cycle
    // A legal state has at most one step between neighbouring bits, and every
    // state of the unused cycle has two or more.
    function automatic logic johnson_legal(input logic [3:0] state);
        logic [2:0] steps;
        steps = state[3:1] ^ state[2:0];
        johnson_legal = !(steps[0] && steps[1]) && !(steps[0] && steps[2]) && !(steps[1] && steps[2]);
    endfunction

    // Synchronise div8's state on both edges of ref
    // In lock every ref edge falls on a div8 transition, so the first flop of
    // each pair may go metastable. Its second flop takes the opposite edge,
    // which leaves half a reference cycle (4 ns) to resolve and keeps the loss
    // check within two cycles of a stop. Johnson states differ in one bit, so a
    // late resolve moves a sample by at most one count. At a rising edge
    // div_rise holds the state of the rising edge before and div_fall that of
    // the falling edge before it.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_meta <= PRESET_DIV_SAMPLED;
            div_fall  <= PRESET_DIV_FALL;
        end else begin
            rise_meta <= div_state;
            div_fall  <= fall_meta;
        end
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_meta <= PRESET_DIV_FALL;
            div_rise  <= PRESET_DIV_SAMPLED;
        end else begin
            fall_meta <= div_state;
            div_rise  <= rise_meta;
        end
    end

    // Judge the window
    // run_length holds the equal decisions of the run so far less one, so a
    // sixteenth equal decision in a row ends the window.
    always_comb begin
        drift     = int'(integral) - int'(anchor);
        in_window = drift <= int'(window) && drift >= -int'(window);
        long_run  = !decision_changed && run_length == 4'd14;
    end

    // Judge loss
    // A slip of one count is normal, because div8 changes state right at the
    // sampling edge in lock. For the same reason the half-cycle count holds
    // 4 ± 1 only while the reference's duty cycle stays within 38 to 62%.
    // Each half cycle's count is judged, the half ending on a rising edge at
    // the next rising edge and the half ending on a falling edge at the next
    // falling edge, so a stopped divider or oscillator drops lock within two
    // reference cycles of the stop.
    always_comb begin
        railed     = rail_low || rail_high;
        rail_stuck = railed && rail_count == 4'd15;
        slipped    = slip != 3'd0 && slip != 3'd1 && slip != 3'd7;
        stopped    = half_count != 3'd3 && half_count != 3'd4 && half_count != 3'd5;
        fall_stopped = fall_half != 3'd3 && fall_half != 3'd4 && fall_half != 3'd5;
    end

    // Check each sample on its own
    // Each of div_rise and div_fall holds the four bits of one edge. A late or
    // skewed bit moves a sample by one Johnson state, which is legal, whereas
    // bits of different edges taken as one state could be two states apart.
    assign div_unused = !ignore_div && !(johnson_legal(div_rise) && johnson_legal(div_fall));

    assign slip       = johnson_count(div_rise) - johnson_count(div_at_lock);
    assign half_count = johnson_count(div_rise) - johnson_count(div_fall);
    assign fall_half  = johnson_count(div_fall) - johnson_count(div_rise);

    // Count equal decisions and railed cycles
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run_length <= PRESET_RUN_LENGTH;
            rail_count <= PRESET_RAIL_COUNT;
        end else begin
            if (decision_changed)         run_length <= '0;
            else if (run_length != 4'd15) run_length <= run_length + 4'd1;

            if (!railed)                  rail_count <= '0;
            else if (rail_count != 4'd15) rail_count <= rail_count + 4'd1;
        end
    end

    // Declare and drop lock
    // Once locked, a run of equal decisions is no loss: a 15 ps reference step
    // gives about 35 of them and the loop recovers alone. A state of the
    // unused cycle drops lock. A div8 reset moves div's phase, so the stable
    // count restarts over it, and the divider checks skip the samples it spoils.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_state   <= PRESET_LOCKED;
            stable_count <= PRESET_STABLE_COUNT;
            anchor       <= PRESET_ANCHOR;
            div_at_lock  <= PRESET_DIV_AT_LOCK;
        end else if (!enable) begin
            lock_state   <= 1'b0;
            stable_count <= '0;
            anchor       <= integral;
        end else if (lock_state) begin
            if (div_unused || (!ignore_div && (slipped || stopped)) || stopped_fall || rail_stuck) begin
                lock_state   <= 1'b0;
                stable_count <= '0;
                anchor       <= integral;
            end
        end else if (ignore_div || !in_window || long_run) begin
            stable_count <= '0;
            anchor       <= integral;
        end else if (stable_count == 8'd255) begin
            lock_state  <= 1'b1;
            div_at_lock <= div_rise;
        end else begin
            stable_count <= stable_count + 8'd1;
        end
    end

    // Judge the other half cycle on the falling edge
    // At a falling edge div_fall holds the falling sample before and div_rise
    // the rising sample before that, so this is the half from a rising to a
    // falling edge. Its flag clears locked at once, which keeps the loss
    // within two cycles of a stop that the other half still counts as three.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) stopped_fall <= 1'b0;
        else        stopped_fall <= lock_state && enable && !ignore_div_fall && fall_stopped;
    end

    assign locked = lock_state && !stopped_fall;

endmodule
