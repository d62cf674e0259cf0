// Bang-bang proportional-integral filter

`timescale 1ps / 1ps

module bb_filter #(
    parameter logic [13:0] PRESET_INTEGRAL     = 14'd8192,
    parameter logic [7:0]  PRESET_SIGMA_DELTA  = 8'd0,
    parameter logic [5:0]  PRESET_FINE         = PRESET_INTEGRAL[13:8],
    parameter logic        PRESET_PROP         = 1'b0
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [5:0]  load_code,
    input  logic [3:0]  acquire_shift,
    input  logic [3:0]  pull_in_shift,
    input  logic [3:0]  track_shift,
    input  logic        pull_in,
    input  logic        track,
    input  logic        decision,
    output logic [13:0] integral,
    output logic        rail_low,
    output logic        rail_high,
    output logic [5:0]  fine,
    output logic        prop,
    output logic [5:0]  fine_up,
    output logic [5:0]  fine_down,
    output logic        prop_up,
    output logic        prop_down
);

    // Integral in 1/256 code, rails at codes 0 and 63
    localparam int INTEGRAL_MAXIMUM = 63 * 256;
    localparam int ACQUIRE_KICK     = 8;
    localparam int PULL_IN_KICK     = 1;

    typedef struct packed {
        logic [13:0] integral;
        logic [7:0]  sigma_delta;
        logic [5:0]  fine;
    } filter_state_t;

    int            step;
    int            kick;
    logic [7:0]    sigma_delta;
    filter_state_t state_up;
    filter_state_t state_down;
    filter_state_t state_next;

    // Advance the filter by one decision
    // The step is one code shifted right by the gear's Ki shift, so the shifts
    // 3, 5 and 6 give Ki = 1/8, 1/32 and 1/64 and a shift of 9 or more holds
    // the integral. up means div came before ref: the oscillator is fast and
    // needs more capacitance, so the fine code goes up. Both modes add the
    // carry of a first-order sigma-delta on the fraction, so the integral
    // carries no truncation bias into track. The integral never exceeds 63.0,
    // so the carry cannot push fine past 63.
    function automatic filter_state_t advance(input logic up, input logic [13:0] integral_now,
                                              input logic [7:0] sigma_delta_now, input int step_size,
                                              input int kick_size, input logic tracking);
        int            integral_sum;
        int            code;
        int            fraction_sum;
        int            carry;
        int            acquire_sum;
        logic [13:0]   integral_next;
        filter_state_t next;

        integral_sum = up ? int'(integral_now) + step_size : int'(integral_now) - step_size;
        if (integral_sum < 0)                     integral_next = '0;
        else if (integral_sum > INTEGRAL_MAXIMUM) integral_next = 14'(INTEGRAL_MAXIMUM);
        else                                      integral_next = 14'(integral_sum);

        code         = int'(integral_next) / 256;
        fraction_sum = int'(sigma_delta_now) + int'(integral_next) % 256;
        carry        = fraction_sum / 256;
        acquire_sum  = up ? code + carry + kick_size : code + carry - kick_size;

        next.integral    = integral_next;
        next.sigma_delta = 8'(fraction_sum);
        if (tracking)              next.fine = 6'(code + carry);
        else if (acquire_sum < 0)  next.fine = '0;
        else if (acquire_sum > 63) next.fine = 6'd63;
        else                       next.fine = 6'(acquire_sum);
        return next;
    endfunction

    // Form both outcomes ahead of the decision
    // The decision is captured on the falling edge, half a cycle before the
    // rising edge that acts on it, so it only selects between the two.
    always_comb begin
        if (track)        step = 256 >> track_shift;
        else if (pull_in) step = 256 >> pull_in_shift;
        else              step = 256 >> acquire_shift;
        kick = pull_in ? PULL_IN_KICK : ACQUIRE_KICK;

        state_up   = advance(1'b1, integral, sigma_delta, step, kick, track);
        state_down = advance(1'b0, integral, sigma_delta, step, kick, track);
        state_next = decision ? state_up : state_down;
    end

    // Register the integral and the codes
    // load holds the filter at the searched code until the loop starts.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integral    <= PRESET_INTEGRAL;
            sigma_delta <= PRESET_SIGMA_DELTA;
            fine        <= PRESET_FINE;
            prop        <= PRESET_PROP;
        end else if (load) begin
            integral    <= {load_code, 8'd0};
            sigma_delta <= '0;
            fine        <= load_code;
            prop        <= 1'b0;
        end else begin
            integral    <= state_next.integral;
            sigma_delta <= state_next.sigma_delta;
            fine        <= state_next.fine;
            prop        <= track & decision;
        end
    end

    // Give both outcomes of the next codes to the bank's line flip-flops
    assign fine_up   = load ? load_code : state_up.fine;
    assign fine_down = load ? load_code : state_down.fine;
    assign prop_up   = !load && track;
    assign prop_down = 1'b0;

    assign rail_low  = integral == '0;
    assign rail_high = integral == 14'(INTEGRAL_MAXIMUM);

endmodule
