// Capture of the detector decision

`timescale 1ps / 1ps

module early_capture #(
    parameter logic PRESET_EARLY    = 1'b0,
    parameter logic PRESET_PREVIOUS = PRESET_EARLY
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic early,
    output logic decision,
    output logic decision_changed
);

    logic decision_previous;

    // Capture on the falling edge
    // early changes from 0.25 ns after ref's rising edge, later for decisions near
    // the balance (536 ps after the reference edge in the balance run at typ), so
    // the falling edge samples it more than 2 ns clear of that change and the
    // rising-edge logic acts on it one cycle after the detector decided.
    // keep holds it apart from its copies at the bank's line flip-flops.
    (* keep *)
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) decision <= PRESET_EARLY;
        else        decision <= early;
    end

    // Keep the decision acted on last cycle
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) decision_previous <= PRESET_PREVIOUS;
        else        decision_previous <= decision;
    end

    assign decision_changed = decision != decision_previous;

endmodule
