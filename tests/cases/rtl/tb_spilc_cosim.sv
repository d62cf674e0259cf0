// Testbench of the co-simulation wrapper

`timescale 1ps / 1ps

// Drives the wrapper as a second root, the way d_cosim sees it, so presets
// given to iverilog with -P spilc_cosim.NAME reach the logic.
module tb_spilc_cosim;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b1;
    logic [3:0]  div_state = 4'b0011;
    logic [28:0] pins;
    logic [42:0] on_units;
    logic [42:0] off_units;
    int          errors = 0;
    int          expected_coarse;
    int          expected_integral;
    int          first_fine;
    int          expected_state;

    assign pins = spilc_cosim.pins_out;
    assign on_units = {spilc_cosim.on_high, spilc_cosim.on_low};
    assign off_units = {spilc_cosim.off_high, spilc_cosim.off_low};

    // Run the 125 MHz reference
    always #4000 ref_clk = ~ref_clk;

    // Drive the input vector with ref on top
    assign spilc_cosim.pins_in = {ref_clk, rst_n, early, div_state};

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            errors++;
            $display("FAIL cosim: %s", message);
        end
    endtask

    initial begin
        if (!$value$plusargs("coarse=%d", expected_coarse)) expected_coarse = 32;
        if (!$value$plusargs("integral=%d", expected_integral)) expected_integral = 8192;
        if (!$value$plusargs("state=%d", expected_state)) expected_state = 6;
        #6000 rst_n = 1'b1;

        // Read the presets in their fields
        $display("cosim: coarse %0d fine %0d prop %0d locked %0d track %0d integral %0d",
                 pins[28:23], pins[22:17], pins[16], pins[15], pins[14], pins[13:0]);
        check(int'(pins[28:23]) == expected_coarse, "coarse field is not the preset");
        check(int'(pins[22:17]) == expected_integral / 256, "fine field is not the preset");
        check(int'(pins[13:0]) == expected_integral, "integral field is not the preset");
        check(pins[16:14] == 3'b000, "prop, locked or track set after reset");
        check(on_units == fine_units::live(pins[22:17], pins[16], pins[28:26]),
              "bank lines are not the decode of the coarse, fine and prop fields");
        check(off_units == ~on_units, "off units are not the complement of the on units");
        first_fine = int'(pins[22:17]);

        // Find the whole logic enabled in its preset state
        $display("cosim: sequencer state %0d, enable %0d, en %0d, div_rst_n %0d",
                 spilc_cosim.top.state, spilc_cosim.top.enable, spilc_cosim.en, spilc_cosim.div_rst_n);
        check(int'(spilc_cosim.top.state) == expected_state, "sequencer is not in its preset state");
        check(spilc_cosim.top.enable && spilc_cosim.en && spilc_cosim.div_rst_n,
              "logic not enabled with the divider running");

        // Hold early for 16 cycles
        repeat (16) @(posedge ref_clk);
        #300;
        $display("cosim: fine %0d integral %0d after 16 early decisions", pins[22:17], pins[13:0]);
        check(int'(pins[13:0]) == expected_integral + 16 * 32, "integral did not rise by 1/8 code a cycle");
        check(int'(pins[22:17]) > first_fine, "fine did not rise with early held at 1");
        check(int'(spilc_cosim.top.state) == expected_state, "sequencer left its preset state");
        check(on_units == fine_units::live(pins[22:17], pins[16], pins[28:26]),
              "bank lines do not follow the fields in the same cycle");
        check(off_units == ~on_units, "off units are not the complement of the on units");

        if (errors == 0) $display("PASS cosim");
        else $display("FAIL cosim with %0d errors", errors);
        $finish(0);
    end

endmodule
