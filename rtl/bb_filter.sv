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
    output logic        prop
);

    // Integral in 1/256 code, rails at codes 0 and 63
    localparam int INTEGRAL_MAXIMUM = 63 * 256;
    localparam int ACQUIRE_KICK     = 8;
    localparam int PULL_IN_KICK     = 1;

    int          integral_sum;
    int          acquire_sum;
    int          step;
    int          kick;
    logic [13:0] integral_next;
    logic [8:0]  sigma_delta_sum;
    logic [7:0]  sigma_delta;
    logic [5:0]  fine_next;
    logic [5:0]  next_code;
    logic [7:0]  next_fraction;
    logic        carry;

    assign next_code     = integral_next[13:8];
    assign next_fraction = integral_next[7:0];
    assign carry         = sigma_delta_sum[8];

    // Step and clamp the integral
    // The step is one code shifted right by the gear's Ki shift, so the shifts
    // 3, 5 and 6 give Ki = 1/8, 1/32 and 1/64 and a shift of 9 or more holds
    // the integral. decision 1 means div came before ref: the oscillator is
    // fast and needs more capacitance, so the fine code goes up.
    always_comb begin
        if (track)        step = 256 >> track_shift;
        else if (pull_in) step = 256 >> pull_in_shift;
        else              step = 256 >> acquire_shift;
        integral_sum = decision ? int'(integral) + step : int'(integral) - step;

        if (integral_sum < 0)                     integral_next = '0;
        else if (integral_sum > INTEGRAL_MAXIMUM) integral_next = 14'(INTEGRAL_MAXIMUM);
        else                                      integral_next = 14'(integral_sum);
    end

    // Form the fine code
    // Both modes add the carry of a first-order sigma-delta on the fraction,
    // so the integral carries no truncation bias into track. The integral
    // never exceeds 63.0, so the carry cannot push fine past 63.
    always_comb begin
        sigma_delta_sum = {1'b0, sigma_delta} + {1'b0, next_fraction};
        kick = pull_in ? PULL_IN_KICK : ACQUIRE_KICK;
        acquire_sum = decision ? int'(next_code) + int'(carry) + kick
                               : int'(next_code) + int'(carry) - kick;

        if (track)                 fine_next = next_code + 6'(carry);
        else if (acquire_sum < 0)  fine_next = '0;
        else if (acquire_sum > 63) fine_next = 6'd63;
        else                       fine_next = 6'(acquire_sum);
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
            integral <= integral_next;
            sigma_delta <= sigma_delta_sum[7:0];
            fine <= fine_next;
            prop <= track & decision;
        end
    end

    assign rail_low  = integral == '0;
    assign rail_high = integral == 14'(INTEGRAL_MAXIMUM);

endmodule
