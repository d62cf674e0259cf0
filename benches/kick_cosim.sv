// Kick run logic of the loop bench

`timescale 1ps / 1ps

// The ports are spilc_cosim's, in its order, so loop_tran.sp runs either
// compiled as spilc_cosim.vvp. Entry k of the schedule is fine code
// FINE_SCHEDULE[6k+5:6k] with prop PROP_SCHEDULE[k]. Icarus takes a parameter
// of at most 64 bits from the command line, so STEPS is at most 10.
module kick_cosim #(
    parameter logic [5:0]         COARSE        = 6'd32,
    parameter int                 STEPS         = 10,
    parameter logic [6*STEPS-1:0] FINE_SCHEDULE = '0,
    parameter logic [STEPS-1:0]   PROP_SCHEDULE = '0
) (
    input  logic [6:0]  pins_in,
    output logic [28:0] pins_out,
    output logic [10:0] on_high,
    output logic [31:0] on_low,
    output logic [10:0] off_high,
    output logic [31:0] off_low
);

    logic        ref_clk;
    logic        rst_n;
    logic [3:0]  entry;
    logic [5:0]  coarse;
    logic [5:0]  fine;
    logic        prop;
    logic [15:0] held;
    logic [42:0] on_units;
    logic [42:0] off_units;

    assign ref_clk = pins_in[6];
    assign rst_n   = pins_in[5];

    // Step to the next entry on each reference edge, and hold the last
    // A falling edge of rst_n loads the first entry, the coarse code and the
    // zeros of the other fields, as it loads the loop logic's presets, so
    // every output is unknown before it as in the loop logic. Each output
    // change lands a time step in ngspice, so the warm-up before the first
    // edge then takes the loop logic's own time steps.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            entry  <= '0;
            coarse <= COARSE;
            fine   <= FINE_SCHEDULE[5:0];
            prop   <= PROP_SCHEDULE[0];
            held   <= '0;
        end else if (int'(entry) < STEPS - 1) begin
            entry <= entry + 4'd1;
            fine  <= FINE_SCHEDULE[6 * (int'(entry) + 1) +: 6];
            prop  <= PROP_SCHEDULE[int'(entry) + 1];
        end
    end

    fine_decode decode (
        .fine      (fine),
        .prop      (prop),
        .coarse    (coarse[5:3]),
        .on_units  (on_units),
        .off_units (off_units)
    );

    // Drive the codes, with locked, track and the integral held at zero
    assign pins_out = {coarse, fine, prop, held};
    assign {on_high, on_low}   = on_units;
    assign {off_high, off_low} = off_units;

endmodule
