// Testbench of the kick run logic

`timescale 1ps / 1ps

// Drives the kick logic as a second root, the way d_cosim sees it, and prints
// its outputs before reset and after each reference edge for the test to
// check against the schedule.
module tb_kick_cosim;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [28:0] pins;
    logic [42:0] on_units;
    logic [42:0] off_units;
    int          edges;

    assign pins = kick_cosim.pins_out;
    assign on_units = {kick_cosim.on_high, kick_cosim.on_low};
    assign off_units = {kick_cosim.off_high, kick_cosim.off_low};

    // Drive the input vector with ref on top and a decision that never changes
    assign kick_cosim.pins_in = {ref_clk, rst_n, 1'b1, 4'b0011};

    task automatic show(input string label);
        $display("%s: coarse %0d fine %0d prop %0d rest %b on %b off %b",
                 label, pins[28:23], pins[22:17], pins[16], pins[15:0], on_units, off_units);
    endtask

    initial begin
        if (!$value$plusargs("edges=%d", edges)) edges = 12;

        // Read the outputs before the reset falls, then through the reset
        #100 show("before reset");
        rst_n = 1'b0;
        #500 ref_clk = 1'b1;
        #500 ref_clk = 1'b0;
        show("in reset");
        #500 rst_n = 1'b1;
        #500 show("entry 0");

        // Clock the schedule at 4 ns, past its end
        for (int k = 1; k <= edges; k++) begin
            #1500 ref_clk = 1'b1;
            #2000 ref_clk = 1'b0;
            #500 show($sformatf("edge %0d", k));
        end
        $display("done");
        $finish(0);
    end

endmodule
