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
    input  logic [3:0]  div_state,
    output logic        locked
);

    // Integral window of one code in 1/256 code
    localparam int WINDOW = 256;

    logic [7:0]  stable_count;
    logic [13:0] anchor;
    logic [3:0]  run_length;
    logic [3:0]  rail_count;
    logic [3:0]  div_sampled;
    logic [3:0]  div_at_lock;
    int          drift;
    logic        long_run;
    logic        in_window;
    logic        railed;
    logic        rail_stuck;
    logic [2:0]  slip;
    logic        slipped;

    // Decode a Johnson state into its count
    // The eight legal states are thermometer codes, so the count modulo 8 is the
    // number of ones while the top bit is clear and minus that number once it is set.
    function automatic logic [2:0] johnson_count(input logic [3:0] state);
        logic [2:0] ones;
        ones = {2'b00, state[0]} + {2'b00, state[1]} + {2'b00, state[2]} + {2'b00, state[3]};
        johnson_count = state[3] ? 3'd0 - ones : ones;
    endfunction

    // Judge the window
    // run_length holds the equal decisions of the run so far less one, so a
    // sixteenth equal decision in a row ends the window.
    always_comb begin
        drift     = int'(integral) - int'(anchor);
        in_window = drift <= WINDOW && drift >= -WINDOW;
        long_run  = !decision_changed && run_length == 4'd14;
    end

    // Judge loss
    // A slip of one count is normal, because div8 changes state right at the
    // sampling edge in lock.
    always_comb begin
        railed     = rail_low || rail_high;
        rail_stuck = railed && rail_count == 4'd15;
        slipped    = slip != 3'd0 && slip != 3'd1 && slip != 3'd7;
    end

    assign slip = johnson_count(div_sampled) - johnson_count(div_at_lock);

    // Sample the divider state
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) div_sampled <= PRESET_DIV_SAMPLED;
        else        div_sampled <= div_state;
    end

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
    // gives about 35 of them and the loop recovers alone.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            locked       <= PRESET_LOCKED;
            stable_count <= PRESET_STABLE_COUNT;
            anchor       <= PRESET_ANCHOR;
            div_at_lock  <= PRESET_DIV_AT_LOCK;
        end else if (!enable) begin
            locked       <= 1'b0;
            stable_count <= '0;
            anchor       <= integral;
        end else if (locked) begin
            if (slipped || rail_stuck) begin
                locked       <= 1'b0;
                stable_count <= '0;
                anchor       <= integral;
            end
        end else if (!in_window || long_run) begin
            stable_count <= '0;
            anchor       <= integral;
        end else if (stable_count == 8'd255) begin
            locked      <= 1'b1;
            div_at_lock <= div_sampled;
        end else begin
            stable_count <= stable_count + 8'd1;
        end
    end

endmodule
