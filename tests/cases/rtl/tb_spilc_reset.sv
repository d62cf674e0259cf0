// Reset test of the loop logic top

`timescale 1ns / 1ps

module tb_spilc_reset;

    // Unknown inputs last this long after reset
    localparam real UNKNOWN_NS = 2000.0;
    localparam real KNOWN_NS   = 6000.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        early = 1'bx;
    logic [3:0]  div_state = 'x;
    logic        pclk = 1'b0;
    logic        presetn = 1'bx;
    logic        psel = 1'bx;
    logic        penable = 1'bx;
    logic        pwrite = 1'bx;
    logic [7:0]  paddr = 'x;
    logic [31:0] pwdata = 'x;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        en;
    logic        div_rst_n;
    logic [5:0]  coarse;
    logic [5:0]  fine;
    logic        prop;
    logic [42:0] on_units;
    logic [42:0] off_units;
    logic        locked;
    logic        fail;

    logic [140:0] outputs;
    logic [140:0] ever_unknown = '0;
    logic        watching = 1'b0;
    int          samples = 0;
    int          count = 0;

    spilc_top dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .early     (early),
        .div_state (div_state),
        .pclk      (pclk),
        .presetn   (presetn),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .en        (en),
        .div_rst_n (div_rst_n),
        .coarse    (coarse),
        .fine      (fine),
        .prop      (prop),
        .on_units  (on_units),
        .off_units (off_units),
        .locked    (locked),
        .fail      (fail)
    );

    assign outputs = {prdata, pready, pslverr, en, div_rst_n, coarse, fine, prop, on_units, off_units, locked, fail};

    // Run the 125 MHz reference and a 100 MHz bus clock
    always #4 ref_clk = ~ref_clk;
    always #5 pclk = ~pclk;

    // Johnson state of a count
    function automatic logic [3:0] johnson(input int value);
        int c;
        c = ((value % 8) + 8) % 8;
        if (c <= 4) return 4'((1 << c) - 1);
        else        return 4'(4'b1111 << (c - 4));
    endfunction

    // Collect unknown output bits between the clock edges
    always @(negedge ref_clk or negedge pclk) begin
        if (watching) begin
            samples++;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
        end
    end

    // Bus write
    task automatic write_register(input logic [7:0] address, input logic [31:0] data);
        @(posedge pclk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(posedge pclk);
        #1 penable = 1'b1;
        do @(negedge pclk); while (pready !== 1'b1);
        @(posedge pclk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        // Assert both resets with every other input unknown
        #10;
        rst_n   = 1'b0;
        presetn = 1'b0;
        $display("reset: resets asserted at %0.0f ns with every other input unknown", $realtime);
        #50;
        rst_n   = 1'b1;
        presetn = 1'b1;
        $display("reset: resets released at %0.0f ns", $realtime);

        // Watch the outputs with the inputs still unknown
        #20 watching = 1'b1;
        #(UNKNOWN_NS);
        $display("reset: %0d samples with unknown inputs, %0d output bits unknown so far",
                 samples, $countones(ever_unknown));

        // Enable the loop with known inputs and a divider at 4 GHz
        early  = 1'b0;
        psel   = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr  = '0;
        pwdata = '0;
        fork
            forever begin
                #1 count++;
                div_state = johnson(count);
            end
            forever @(posedge ref_clk) #0.3 early = ~early;
            begin
                write_register(8'h00, 32'd1);
                #(KNOWN_NS);
            end
        join_any
        disable fork;

        for (int i = 0; i < $bits(outputs); i++)
            if (ever_unknown[i]) $display("reset: output bit %0d of {prdata, pready, pslverr, en, div_rst_n, coarse, fine, prop, on_units, off_units, locked, fail} was unknown", i);
        $display("reset: %0d samples in all, sequencer state %0d at the end", samples, dut.state);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish(0);
    end

endmodule
