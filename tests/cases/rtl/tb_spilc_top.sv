// Testbench of the loop logic top

`timescale 1ns / 1fs

module tb_spilc_top;

    // Sequencer states as the status register gives them
    localparam int ACQUIRE = 6;
    localparam int TRACK   = 8;
    localparam int LOCKED  = 9;
    localparam int FAIL    = 11;

    // Register addresses
    localparam logic [7:0] CONTROL  = 8'h00;
    localparam logic [7:0] MANUAL   = 8'h04;
    localparam logic [7:0] GAIN     = 8'h08;
    localparam logic [7:0] WINDOW   = 8'h0C;
    localparam logic [7:0] STATUS   = 8'h10;
    localparam logic [7:0] CODES    = 8'h14;
    localparam logic [7:0] INTEGRAL = 8'h18;
    localparam logic [7:0] COUNTS   = 8'h1C;

    localparam real TARGET_GHZ = 4.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic [3:0]  div_state;
    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        en;
    logic        div_rst_n;
    logic [5:0]  coarse;
    logic [5:0]  fine;
    logic        prop;
    logic        locked;
    logic        fail;

    string case_name;
    int    errors = 0;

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
        .locked    (locked),
        .fail      (fail)
    );

    // Run the 125 MHz reference and a 100 MHz bus clock
    always #4 ref_clk = ~ref_clk;
    always #5 pclk = ~pclk;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            errors++;
            if (errors <= 20) $display("FAIL %s at %.1f us: %s", case_name, $realtime / 1000.0, message);
        end
    endtask

    // Johnson state of a count
    function automatic logic [3:0] johnson(input int count);
        int c;
        c = ((count % 8) + 8) % 8;
        if (c <= 4) return 4'((1 << c) - 1);
        else        return 4'(4'b1111 << (c - 4));
    endfunction

    // Oscillator frequency of a code in GHz
    // By default 0.3% a coarse code, 100 ppm a fine code and 25 ppm for prop.
    real top_ghz = 4.4;
    real coarse_step = 0.003;
    real fine_step = 1.0e-4;
    real prop_step = 0.25e-4;

    function automatic real frequency(input int coarse_code, input int fine_code, input int prop_code);
        return top_ghz * $exp(-coarse_step * coarse_code)
               * (1.0 - fine_step * fine_code - prop_step * prop_code);
    endfunction

    // Run the oscillator and div8
    // div8 moves one count every four oscillator cycles. position is the
    // count with its fraction, taken at any time from the last count.
    int      div_count = 0;
    realtime last_count = 0.0;
    real     period_ns = 1.0;
    logic    oscillating = 1'b1;
    real     peak_excursion = 0.0;
    logic    watch_excursion = 1'b0;

    assign div_state = johnson(div_count);

    initial forever begin
        period_ns = 4.0 / frequency(int'(coarse), int'(fine), int'(prop));
        if (watch_excursion && $abs(1.0 / period_ns - 1.0) > peak_excursion)
            peak_excursion = $abs(1.0 / period_ns - 1.0);
        #(period_ns);
        last_count = $realtime;
        if (!div_rst_n)       div_count = 0;
        else if (oscillating) div_count++;
    end

    function automatic real position;
        return div_count + ($realtime - last_count) / period_ns;
    endfunction

    // Decide early at each rising edge of ref
    // div's rising edge is the step from count 3 to 4. It came before ref when
    // less than half a divided cycle has passed since it.
    logic detector_stuck = 1'b0;

    always @(posedge ref_clk) begin
        real since_edge;
        since_edge = position() - 4.0;
        since_edge = since_edge - 8.0 * $floor(since_edge / 8.0);
        #0.3 early = detector_stuck ? 1'b1 : since_edge < 4.0;
    end

    // Bus transfers
    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] value, output logic error);
        @(posedge pclk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(posedge pclk);
        #1 penable = 1'b1;
        do @(negedge pclk); while (!pready);
        value = prdata;
        error = pslverr;
        @(posedge pclk);
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write_register(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] value;
        logic        error;
        apb(1'b1, address, data, value, error);
        check(!error, $sformatf("write of %h to register %h refused", data, address));
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        logic error;
        apb(1'b0, address, 32'd0, value, error);
        check(!error, $sformatf("read of register %h refused", address));
    endtask

    // Wait for a sequencer state with a bound in microseconds
    task automatic wait_state(input int wanted, input real bound_us, output real waited_us);
        realtime start;
        start = $realtime;
        while (int'(dut.state) != wanted && int'(dut.state) != FAIL
               && $realtime - start < bound_us * 1000.0)
            @(posedge ref_clk);
        waited_us = ($realtime - start) / 1000.0;

        // Let the registered outputs follow the state
        @(posedge ref_clk);
        #1;
    endtask

    // Expected band: the highest coarse code at or above the target at fine 12
    function automatic int expected_band;
        for (int c = 63; c >= 0; c--) if (frequency(c, 12, 0) >= TARGET_GHZ) return c;
        return 0;
    endfunction

    // Cases

    task automatic case_search;
        real         waited;
        real         error_ppm;
        int          band;
        logic [5:0]  found;
        logic [31:0] value;

        band = expected_band();
        $display("search: top of range %.3f GHz, expected band %0d", top_ghz, band);
        write_register(CONTROL, 32'd1);
        wait_state(ACQUIRE, 60.0, waited);
        found = dut.search_fine_code;
        error_ppm = (frequency(int'(coarse), int'(found), 0) / TARGET_GHZ - 1.0) * 1.0e6;
        $display("search: coarse %0d fine %0d after %.2f us, %.0f ppm from 4.0 GHz, check count %0d",
                 coarse, found, waited, error_ppm, dut.check_count);
        check(int'(dut.state) == ACQUIRE, "search did not end in acquire");
        check(!fail, "fail raised");
        check(error_ppm < 1000.0 && error_ppm > -1000.0, "search ended more than 0.1% from the target");
        check(found >= 6'd8 && found <= 6'd55, "fine ended within 8 codes of a rail");
        check(int'(coarse) >= band - 1 && int'(coarse) <= band + 1, "coarse is more than one band off");
        check(int'(dut.check_count) >= 2046 && int'(dut.check_count) <= 2050, "check count more than two off");

        // Read the result back
        read_register(CODES, value);
        check(int'(value[5:0]) == int'(coarse), "CODES coarse differs from the output");
        read_register(COUNTS, value);
        $display("search: COUNTS reads last window %0d, check %0d", value[11:0], value[27:16]);
        check(int'(value[27:16]) == int'(dut.check_count), "COUNTS check field differs");

        // Follow on to lock
        wait_state(LOCKED, 40.0, waited);
        read_register(STATUS, value);
        $display("search: state %0d, locked %0d after %.2f us more of acquisition, STATUS %h",
                 dut.state, locked, waited, value);
        check(locked, "no lock within 40 us of acquisition");
        check(value[3:0] == 4'(LOCKED) && value[8] && !value[10], "STATUS does not read locked");
    endtask

    task automatic case_dead;
        real         waited;
        logic [31:0] value;
        oscillating = 1'b0;
        write_register(CONTROL, 32'd1);
        wait_state(FAIL, 60.0, waited);
        read_register(STATUS, value);
        $display("dead: fail %0d locked %0d after %.2f us, STATUS %h", fail, locked, waited, value);
        check(fail, "no fail with a dead divider");
        check(!locked, "locked with a dead divider");
        check(value[11] && value[10], "STATUS lacks the fail and dead-divider flags");
        check(waited < 3.0, "fail came later than the first search window");
    endtask

    task automatic case_stop_in_lock;
        real         waited;
        realtime     stop_time;
        realtime     lost_time;
        logic [31:0] value;
        write_register(CONTROL, 32'd1);
        wait_state(LOCKED, 100.0, waited);
        check(locked, "no first lock");
        repeat (100) @(posedge ref_clk);

        // Stop the oscillator in lock
        #3.1 oscillating = 1'b0;
        stop_time = $realtime;
        while (locked && $realtime - stop_time < 100.0) #0.1;
        lost_time = $realtime;
        wait_state(FAIL, 10.0, waited);
        read_register(STATUS, value);
        $display("stop_in_lock: lock lost %.2f cycles after the stop, fail %0d after %.2f us more, STATUS %h",
                 (lost_time - stop_time) / 8.0, fail, waited, value);
        check(!locked && lost_time - stop_time <= 24.0, "lock not lost within three cycles of the stop");
        check(fail && !locked, "no fail after the stop");
        check(value[11:8] == 4'b1110, "STATUS does not read dead divider, fail and lost");
        check(waited < 0.2, "fail came later than the first settling of the fine search");
    endtask

    task automatic case_watchdog;
        real waited;
        detector_stuck = 1'b1;
        write_register(CONTROL, 32'd1);
        wait_state(ACQUIRE, 60.0, waited);
        $display("watchdog: acquiring after %.2f us with the detector stuck early", waited);
        wait_state(FAIL, 100.0, waited);
        $display("watchdog: fail %0d locked %0d after %.2f us more", fail, locked, waited);
        check(fail, "no fail with the detector stuck");
        check(!locked, "locked with the detector stuck");
        check(waited > 2.0 * 16.0 && waited < 2.0 * 16.0 + 30.0,
              "fail not after two watchdog periods and one repeated search");
    endtask

    task automatic case_loss;
        real waited;
        real step;
        int  band;
        int  band_moved;
        if (!$value$plusargs("step=%f", step)) step = 0.002;
        if (!$value$plusargs("band_moved=%d", band_moved)) band_moved = 0;
        write_register(CONTROL, 32'd1);
        wait_state(LOCKED, 100.0, waited);
        check(locked, "no first lock");
        band = int'(coarse);
        repeat (300) @(posedge ref_clk);

        // Move the oscillator in one step
        watch_excursion = 1'b1;
        peak_excursion = 0.0;
        top_ghz = top_ghz * (1.0 + step);
        $display("loss: locked in band %0d fine %0d, oscillator moved by %+.2f%%", band, fine, step * 100.0);
        waited = 0.0;
        while (!dut.lost && waited < 5.0) begin
            @(posedge ref_clk);
            waited += 0.008;
        end
        check(dut.lost, "no loss of lock after the step");
        $display("loss: lock lost after %.2f us", waited);

        // Relock in the same band, or the next when fine ends on a rail
        wait_state(LOCKED, 100.0, waited);
        watch_excursion = 1'b0;
        $display("loss: relocked %0d in band %0d fine %0d after %.2f us, greatest excursion %.3f%%",
                 locked, coarse, fine, waited, peak_excursion * 100.0);
        check(locked, "no lock after the loss");
        check(int'(coarse) == band + band_moved, "coarse is not in the expected band");
        check(peak_excursion < $abs(step) + 0.004, "the fine search moved clk_out by more than 0.4%");
    endtask

    task automatic case_registers;
        logic [31:0] value;
        logic        error;

        // Read the values after reset
        read_register(GAIN, value);
        $display("registers: GAIN after reset %h", value);
        check(value == 32'h0000_0653, "GAIN after reset is not 3, 5, 6");
        read_register(WINDOW, value);
        check(value == 32'd256, "WINDOW after reset is not one code");

        // Write and read back every control register
        write_register(MANUAL, 32'h0000_2A15);
        write_register(GAIN, 32'h0000_0742);
        write_register(WINDOW, 32'h0000_0180);
        read_register(MANUAL, value);
        check(value == 32'h0000_2A15, $sformatf("MANUAL reads %h", value));
        read_register(GAIN, value);
        check(value == 32'h0000_0742, $sformatf("GAIN reads %h", value));
        read_register(WINDOW, value);
        check(value == 32'h0000_0180, $sformatf("WINDOW reads %h", value));
        $display("registers: ref domain has coarse %0d fine %0d shifts %0d %0d %0d window %0d",
                 dut.manual_coarse, dut.manual_fine, dut.acquire_shift, dut.pull_in_shift,
                 dut.track_shift, dut.window);
        check(dut.manual_coarse == 6'h15 && dut.manual_fine == 6'h2A, "manual codes not in the ref domain");
        check(dut.acquire_shift == 4'd2 && dut.pull_in_shift == 4'd4 && dut.track_shift == 4'd7,
              "shifts not in the ref domain");
        check(dut.window == 10'h180, "window not in the ref domain");

        // Refuse a write to a status register and an unknown address
        apb(1'b1, STATUS, 32'hFFFF_FFFF, value, error);
        check(error, "write to STATUS not refused");
        apb(1'b0, 8'h40, 32'd0, value, error);
        check(error, "read of an unknown address not refused");
        apb(1'b0, 8'h05, 32'd0, value, error);
        check(error, "read of an unaligned address not refused");

        // Override the search with the manual codes
        write_register(GAIN, 32'h0000_0653);
        write_register(MANUAL, 32'h0000_1C00 | 32'(expected_band()));
        write_register(CONTROL, 32'd3);
        read_register(CONTROL, value);
        check(value == 32'd3, "CONTROL does not read enable and override");
        repeat (200) @(posedge ref_clk);
        read_register(STATUS, value);
        $display("registers: override gives state %0d, coarse %0d fine %0d", value[3:0], coarse, fine);
        check(int'(coarse) == expected_band() && fine == 6'h1C, "override did not apply the manual codes");
        read_register(INTEGRAL, value);
        check(value == 32'h1C00, $sformatf("INTEGRAL reads %h, not the manual fine code", value));

        // Time out with ref stopped
        force dut.registers.ref_clk = 1'b0;
        apb(1'b0, STATUS, 32'd0, value, error);
        release dut.registers.ref_clk;
        $display("registers: access with ref stopped ends with pslverr %0d", error);
        check(error, "access with ref stopped not ended by pslverr");
    endtask

    initial begin
        real top;
        int  place;
        if (!$value$plusargs("case=%s", case_name)) case_name = "search";
        if ($value$plusargs("top=%f", top)) top_ghz = top;
        if ($value$plusargs("coarse_step=%f", top)) coarse_step = top;
        if ($value$plusargs("fine_step=%f", top)) fine_step = top;

        // Put the target at one of 16 places within band 31 at fine 12
        if ($value$plusargs("place=%d", place))
            top_ghz = TARGET_GHZ * (1.0 + coarse_step * place / 16.0)
                      / ($exp(-coarse_step * 31) * (1.0 - fine_step * 12));
        #20 rst_n = 1'b1;
        presetn = 1'b1;

        if (case_name == "search") case_search;
        else if (case_name == "dead") case_dead;
        else if (case_name == "watchdog") case_watchdog;
        else if (case_name == "stop_in_lock") case_stop_in_lock;
        else if (case_name == "loss") case_loss;
        else if (case_name == "registers") case_registers;
        else begin
            errors++;
            $display("FAIL unknown case %s", case_name);
        end

        if (errors == 0) $display("PASS %s", case_name);
        else $display("FAIL %s with %0d errors", case_name, errors);
        $finish(0);
    end

    // Stop a hung case
    initial begin
        #400000;
        $display("FAIL %s: timeout", case_name);
        $finish(0);
    end

endmodule
