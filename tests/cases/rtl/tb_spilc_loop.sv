// Testbench of the logic in its loop states

`timescale 1ns / 1ps

// Runs the whole logic through the co-simulation wrapper, the way the loop
// decks run it, from presets that stand for a search taken as done.
module tb_spilc_loop #(
    parameter logic [5:0]  PRESET_COARSE          = 6'd32,
    parameter logic [13:0] PRESET_INTEGRAL        = 14'd8192,
    parameter logic [7:0]  PRESET_SIGMA_DELTA     = 8'd0,
    parameter logic [5:0]  PRESET_FINE            = PRESET_INTEGRAL[13:8],
    parameter logic        PRESET_PROP            = 1'b0,
    parameter logic        PRESET_PULL_IN         = 1'b0,
    parameter logic        PRESET_TRACK           = 1'b0,
    parameter logic [3:0]  PRESET_ACQUIRE_CHANGES = 4'd0,
    parameter logic        PRESET_LOCKED          = 1'b0,
    parameter logic [7:0]  PRESET_STABLE_COUNT    = 8'd0,
    parameter logic [13:0] PRESET_ANCHOR          = PRESET_INTEGRAL,
    parameter logic [3:0]  PRESET_RUN_LENGTH      = 4'd0,
    parameter logic [3:0]  PRESET_RAIL_COUNT      = 4'd0,
    parameter logic [3:0]  PRESET_DIV_SAMPLED     = 4'b0011,
    parameter logic [3:0]  PRESET_DIV_AT_LOCK     = PRESET_DIV_SAMPLED,
    parameter logic        PRESET_EARLY           = 1'b0,
    parameter logic        PRESET_PREVIOUS        = PRESET_EARLY
);

    localparam int INTEGRAL_MAXIMUM = 63 * 256;

    // Johnson state of a count
    function automatic logic [3:0] johnson(input int count);
        int c;
        c = ((count % 8) + 8) % 8;
        if (c <= 4) return 4'((1 << c) - 1);
        else        return 4'(4'b1111 << (c - 4));
    endfunction

    // Count of a Johnson state
    function automatic int johnson_count(input logic [3:0] state);
        for (int c = 0; c < 8; c++) if (johnson(c) == state) return c;
        return -1;
    endfunction

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic [3:0]  div_state;
    logic [5:0]  coarse;
    logic [5:0]  fine;
    logic        prop;
    logic        locked;
    logic        track;
    logic [13:0] integral;

    string case_name;
    int    errors = 0;
    int    cycle = 0;
    int    acted_changes = 0;
    logic  last_acted = PRESET_PREVIOUS;

    // Reference model of the filter
    logic model_on = 1'b0;
    logic model_track;
    int   model_integral;
    int   model_sigma_delta;
    int   model_fine;
    int   model_prop;
    logic pending;

    spilc_cosim #(
        .PRESET_COARSE          (PRESET_COARSE),
        .PRESET_INTEGRAL        (PRESET_INTEGRAL),
        .PRESET_SIGMA_DELTA     (PRESET_SIGMA_DELTA),
        .PRESET_FINE            (PRESET_FINE),
        .PRESET_PROP            (PRESET_PROP),
        .PRESET_PULL_IN         (PRESET_PULL_IN),
        .PRESET_TRACK           (PRESET_TRACK),
        .PRESET_ACQUIRE_CHANGES (PRESET_ACQUIRE_CHANGES),
        .PRESET_LOCKED          (PRESET_LOCKED),
        .PRESET_STABLE_COUNT    (PRESET_STABLE_COUNT),
        .PRESET_ANCHOR          (PRESET_ANCHOR),
        .PRESET_RUN_LENGTH      (PRESET_RUN_LENGTH),
        .PRESET_RAIL_COUNT      (PRESET_RAIL_COUNT),
        .PRESET_DIV_SAMPLED     (PRESET_DIV_SAMPLED),
        .PRESET_DIV_AT_LOCK     (PRESET_DIV_AT_LOCK),
        .PRESET_EARLY           (PRESET_EARLY),
        .PRESET_PREVIOUS        (PRESET_PREVIOUS)
    ) dut (
        .pins_in  ({ref_clk, rst_n, early, div_state}),
        .pins_out ({coarse, fine, prop, locked, track, integral}),
        .on_high  (),
        .on_low   (),
        .off_high (),
        .off_low  ()
    );

    // Run the 125 MHz reference
    // Rising edges fall at 4 ns and every 8 ns after; +duty sets the high time.
    initial begin
        real duty;
        if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
        #4;
        forever begin
            ref_clk = 1'b1;
            #(8.0 * duty);
            ref_clk = 1'b0;
            #(8.0 - 8.0 * duty);
        end
    end

    // Run div8 at 4 GHz
    // The state moves one count a nanosecond, by default half a nanosecond
    // clear of the reference edges, and reads its preset at every rising edge
    // of ref. +div_phase=0 puts every move on a reference edge, and
    // +div_jitter spreads the moves by a seeded uniform amount in ns. A held
    // state stands until div_rst_n falls, which restarts the ring at 0000.
    int         div_count = 0;
    int         div_offset = johnson_count(PRESET_DIV_SAMPLED) - 4;
    logic       div_running = 1'b1;
    logic       holding = 1'b0;
    logic [3:0] held_state = 4'b0000;

    assign div_state = holding ? held_state : johnson(div_count + div_offset);

    always @(negedge dut.div_rst_n) begin
        if (holding) begin
            holding = 1'b0;
            div_offset = -div_count;
        end
    end

    initial begin
        real     div_phase;
        real     div_jitter;
        realtime move;
        int      seed;
        if (!$value$plusargs("div_phase=%f", div_phase)) div_phase = 0.5;
        if (!$value$plusargs("div_jitter=%f", div_jitter)) div_jitter = 0.0;
        seed = 7;
        for (int k = 0; ; k++) begin
            move = k + div_phase + div_jitter * real'($random(seed) % 1001) / 1000.0;
            if (move > $realtime) #(move - $realtime);
            if (div_running) div_count++;
        end
    end

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            errors++;
            if (errors <= 20) $display("FAIL %s cycle %0d: %s", case_name, cycle, message);
        end
    endtask

    // Sequencer state that the presets stand for
    function automatic logic [3:0] preset_state;
        if (PRESET_LOCKED)       return 4'd9;
        else if (PRESET_TRACK)   return 4'd8;
        else if (PRESET_PULL_IN) return 4'd7;
        else                     return 4'd6;
    endfunction

    // Step the model by one decision
    function automatic void model_step(input logic e);
        int sum;
        int code;
        sum = model_integral + (model_track ? (e ? 4 : -4) : (e ? 32 : -32));
        if (sum < 0) sum = 0;
        if (sum > INTEGRAL_MAXIMUM) sum = INTEGRAL_MAXIMUM;
        model_integral = sum;
        code = model_sigma_delta + sum % 256;
        model_sigma_delta = code % 256;
        if (model_track) begin
            model_fine = sum / 256 + code / 256;
            model_prop = e;
        end else begin
            code = sum / 256 + code / 256 + (e ? 8 : -8);
            model_fine = code < 0 ? 0 : code > 63 ? 63 : code;
            model_prop = 0;
        end
    endfunction

    // Drive one decision 300 ps after the rising edge
    // On return the outputs show the decision of the previous call.
    task automatic step(input logic e);
        @(posedge ref_clk);
        #0.3;
        cycle++;
        if (pending != last_acted) acted_changes++;
        last_acted = pending;
        if (model_on) begin
            model_step(pending);
            check(int'(integral) == model_integral,
                  $sformatf("integral %0d, model %0d", integral, model_integral));
            check(int'(fine) == model_fine, $sformatf("fine %0d, model %0d", fine, model_fine));
            check(int'(prop) == model_prop, $sformatf("prop %0d, model %0d", prop, model_prop));
        end
        pending = e;
        early = e;
    endtask

    // Start the model from the present state
    task automatic start_model;
        model_on          = 1'b1;
        model_track       = track;
        model_integral    = int'(integral);
        model_sigma_delta = int'(dut.top.filter.sigma_delta);
    endtask

    // Drive runs of equal decisions
    task automatic pattern(input int run, input int count);
        for (int i = 0; i < count; i++) step((i / run) % 2 == 0);
    endtask

    // Lock with runs of two
    task automatic lock_with_pattern;
        int waited;
        waited = 0;
        while (!locked && waited < 400) begin
            pattern(2, 4);
            waited += 4;
        end
        check(locked, "no lock within 400 cycles of a period 4 pattern");
    endtask

    // Cases

    task automatic case_sign;
        logic [5:0] earlier;
        repeat (9) step(1'b1);
        earlier = fine;
        repeat (16) step(1'b1);
        $display("sign: early held at 1 moves fine from %0d to %0d in 16 cycles", earlier, fine);
        check(fine > earlier, "fine did not rise with early held at 1");
        repeat (2) step(1'b0);
        earlier = fine;
        repeat (16) step(1'b0);
        $display("sign: early held at 0 moves fine from %0d to %0d in 16 cycles", earlier, fine);
        check(fine < earlier, "fine did not fall with early held at 0");
    endtask

    task automatic case_capture_edge;
        logic [13:0] earlier;
        repeat (4) step(1'b0);

        // Turn early before the falling edge: acted on at the next rising edge
        @(posedge ref_clk);
        #0.1 earlier = integral;
        #3.4 early = 1'b1;
        @(posedge ref_clk);
        #0.1;
        $display("capture_edge: early set 3.5 ns after an edge moves the integral %0d -> %0d at the next",
                 earlier, integral);
        check(integral == earlier + 14'd32,
              "decision set before the falling edge not acted on at the next rising edge");

        // Turn early after the falling edge: acted on one edge later still
        earlier = integral;
        #4.4 early = 1'b0;
        @(posedge ref_clk);
        #0.1;
        check(integral == earlier + 14'd32, "decision set after the falling edge acted on too early");
        earlier = integral;
        @(posedge ref_clk);
        #0.1;
        $display("capture_edge: early cleared 4.5 ns after an edge moves the integral %0d -> %0d two edges later",
                 earlier, integral);
        check(integral == earlier - 14'd32,
              "decision set after the falling edge not acted on two rising edges later");
    endtask

    task automatic case_acquire_gains;
        int start;
        start_model;
        step(1'b1);
        start = int'(integral);
        repeat (24) step(1'b1);
        $display("acquire_gains: 24 early decisions move the integral %0d -> %0d, fine %0d",
                 start, integral, fine);
        check(int'(integral) == start + 24 * 32, "integral step is not 1/8 code");
        check(int'(fine) - (start + 24 * 32) / 256 == 8 || int'(fine) - (start + 24 * 32) / 256 == 9, "fine is not the integral + 8 with its carry");
        step(1'b0);
        step(1'b0);
        $display("acquire_gains: the first late decision gives integral %0d, fine %0d", integral, fine);
        check(int'(integral) == start + 24 * 32, "integral step down is not 1/8 code");
        check((start + 24 * 32) / 256 - int'(fine) == 7 || (start + 24 * 32) / 256 - int'(fine) == 8, "fine is not the integral - 8 with its carry");
        repeat (40) step(1'b0);
        pattern(3, 36);
        check(!track, "mode left acquire during the case");
    endtask

    task automatic case_clamp;
        start_model;
        repeat (300) step(1'b1);
        $display("clamp: integral %0d fine %0d after 300 early decisions", integral, fine);
        check(int'(integral) == INTEGRAL_MAXIMUM, "integral not clamped at 63.0");
        check(fine == 6'd63, "fine not clamped at 63");
        repeat (600) step(1'b0);
        $display("clamp: integral %0d fine %0d after 600 late decisions", integral, fine);
        check(integral == 14'd0, "integral not clamped at 0");
        check(fine == 6'd0, "fine not clamped at 0");
    endtask

    task automatic case_track_step;
        int start;
        start_model;
        step(1'b1);
        start = int'(integral);
        repeat (64) step(1'b1);
        $display("track_step: 64 early decisions move the integral %0d -> %0d", start, integral);
        check(int'(integral) == start + 256, "64 early decisions did not move the integral by one code");
        check(prop == 1'b1, "prop not 1 after an early decision");
        step(1'b0);
        start = int'(integral);
        repeat (64) step(1'b0);
        $display("track_step: 64 late decisions move the integral %0d -> %0d", start, integral);
        check(int'(integral) == start - 256, "64 late decisions did not move the integral by one code");
        check(prop == 1'b0, "prop not 0 after a late decision");
    endtask

    task automatic case_sigma_delta_mean;
        int  fine_sum;
        int  integral_sum;
        real fine_mean;
        real integral_mean;
        start_model;
        fine_sum = 0;
        integral_sum = 0;
        step(1'b1);
        for (int i = 0; i < 1024; i++) begin
            step(i % 2 == 0);
            fine_sum += int'(fine);
            integral_sum += int'(integral);
            check(fine == integral[13:8] || fine == integral[13:8] + 6'd1,
                  "fine is neither the integer part nor one above it");
        end
        fine_mean = real'(fine_sum) / 1024.0;
        integral_mean = real'(integral_sum) / 1024.0 / 256.0;
        $display("sigma_delta_mean: mean fine %.5f, mean integral %.5f over 1024 cycles",
                 fine_mean, integral_mean);
        check(fine_mean - integral_mean < 1.0 / 1024.0 && integral_mean - fine_mean < 1.0 / 1024.0,
              "mean fine differs from the mean integral by a code or more over the run");
        check(fine_mean - $floor(integral_mean) > 0.1, "fine shows no fraction");
    endtask

    task automatic case_presets;
        // Read the state before any rising edge acts
        $display("presets: coarse %0d fine %0d prop %0d track %0d locked %0d integral %0d sigma-delta %0d",
                 coarse, fine, prop, track, locked, integral, dut.top.filter.sigma_delta);
        check(coarse == PRESET_COARSE, "coarse is not its preset");
        check(fine == PRESET_FINE, "fine is not its preset");
        check(prop == PRESET_PROP, "prop is not its preset");
        check(track == PRESET_TRACK, "track is not its preset");
        check(locked == PRESET_LOCKED, "locked is not its preset");
        check(integral == PRESET_INTEGRAL, "integral is not its preset");
        check(dut.top.filter.sigma_delta == PRESET_SIGMA_DELTA, "sigma-delta is not its preset");
        check(dut.top.state == preset_state(), $sformatf("sequencer in state %0d, not %0d",
                                                         dut.top.state, preset_state()));
        check(dut.top.enable && dut.en && dut.div_rst_n, "logic not enabled with the divider running");
        check(dut.top.search_fine_code == PRESET_INTEGRAL[13:8], "searched fine code is not the integral's");

        // Act first on the captured preset, not on early
        model_on          = 1'b1;
        model_track       = PRESET_TRACK;
        model_integral    = int'(PRESET_INTEGRAL);
        model_sigma_delta = int'(PRESET_SIGMA_DELTA);
        repeat (20) step(1'b0);
        check(locked == PRESET_LOCKED, "lock changed with the divider at its preset state");
        repeat (3) step(1'b1);
        check(coarse == PRESET_COARSE, "coarse moved");
        check(dut.top.state == preset_state(), "sequencer left its preset state");
    endtask

    task automatic case_preset_counters;
        int waited;
        int lock_within;
        int lock_after;
        if (!$value$plusargs("lock_within=%d", lock_within)) lock_within = 1000;
        if (!$value$plusargs("lock_after=%d", lock_after)) lock_after = 0;
        waited = 0;
        while (!locked && waited < 400) begin
            step(waited % 4 < 2);
            waited++;
        end
        $display("preset_counters: locked after %0d cycles, expected after %0d and within %0d",
                 waited, lock_after, lock_within);
        check(locked, "no lock");
        check(waited <= lock_within, "lock came later than the presets allow");
        check(waited > lock_after, "lock came earlier than the presets allow");
    endtask

    task automatic case_preset_lock;
        int expect_loss;
        int lost_at;
        if (!$value$plusargs("lost=%d", expect_loss)) expect_loss = 0;
        lost_at = -1;
        for (int i = 1; i <= 20; i++) begin
            step(i % 4 < 2);
            if (!locked && lost_at < 0) lost_at = i;
        end
        $display("preset_lock: divider at count state %b, at lock %b, lock lost at edge %0d (-1: kept)",
                 PRESET_DIV_SAMPLED, PRESET_DIV_AT_LOCK, lost_at);
        if (expect_loss != 0) check(lost_at == 1, "lock not lost at the first edge");
        else check(lost_at < 0, "lock lost");
    endtask

    task automatic case_mode_switch;
        int needed;
        needed = 32 - int'(PRESET_ACQUIRE_CHANGES);
        for (int i = 0; i < 80; i++) begin
            step((i / 2) % 2 == 1);
            check(track == (acted_changes >= needed),
                  $sformatf("track %0d after %0d sign changes", track, acted_changes));
            check(dut.top.pull_in == (acted_changes >= needed - 16 && acted_changes < needed),
                  $sformatf("pull-in %0d after %0d sign changes", dut.top.pull_in, acted_changes));
        end
        $display("mode_switch: track %0d after %0d sign changes, %0d needed", track, acted_changes, needed);
        check(track, "no switch to track");
    endtask

    task automatic case_lock_period;
        int period;
        int waited;
        if (!$value$plusargs("period=%d", period)) period = 4;
        waited = 0;
        while (!locked && waited < 1200) begin
            pattern(period / 2, period);
            waited += period;
        end
        $display("lock_period: period %0d, locked %0d after %0d cycles", period, locked, waited);
        if (period / 2 < 16) begin
            check(locked, "no lock");
            check(waited >= 256, "lock declared within 256 cycles");
            check(waited <= 256 + 2 * period + 2, "lock took longer than one window");
        end else begin
            check(!locked, "lock declared with runs of 16 equal decisions");
        end
    endtask

    task automatic case_no_loss_run;
        int run;
        if (!$value$plusargs("run=%d", run)) run = 40;
        lock_with_pattern;
        repeat (run) begin
            step(1'b1);
            check(locked, "lock lost in a run of equal decisions");
        end
        pattern(2, 40);
        $display("no_loss_run: locked %0d after %0d equal decisions and 40 more of period 4", locked, run);
        check(locked, "lock lost after a run of equal decisions");
    endtask

    task automatic case_loss_slip;
        int slip;
        int base;
        int lost_at;
        if (!$value$plusargs("slip=%d", slip)) slip = 2;
        base = johnson_count(PRESET_DIV_SAMPLED);
        lock_with_pattern;
        div_offset += slip;
        lost_at = -1;
        for (int i = 0; i < 20; i++) begin
            step(i % 4 < 2);
            if (!locked && lost_at < 0) lost_at = i;
        end
        $display("loss_slip: slip of %0d counts (state %b to %b), lock lost after %0d cycles (-1: kept)",
                 slip, johnson(base), johnson(base + slip), lost_at);
        if (slip >= -1 && slip <= 1) check(lost_at < 0, "lock lost on a slip of one count");
        else check(lost_at >= 0 && lost_at <= 3, "lock kept on a slip over one count");
    endtask

    task automatic case_loss_rail;
        // The integral sits at its preset rail from reset and the first edge acts
        // on the preset decision, so N railed edges need N - 2 more decisions
        // towards the rail.
        int railed;
        int needed;
        int lost_at;
        if (!$value$plusargs("railed=%d", railed)) railed = 20;
        needed = 16 - int'(PRESET_RAIL_COUNT);
        lost_at = -1;
        for (int i = 1; i <= railed + 10; i++) begin
            step(i <= railed - 2 ? PRESET_EARLY : ((i - railed + 1) % 2 == 0) != PRESET_EARLY);
            if (!locked && lost_at < 0) lost_at = i;
        end
        $display("loss_rail: %0d railed edges from a rail count of %0d, lock lost at edge %0d (-1: kept)",
                 railed, PRESET_RAIL_COUNT, lost_at);
        if (railed >= needed) check(lost_at == needed, "lock not lost at the 16th railed edge");
        else check(lost_at < 0, "lock lost before 16 railed edges");
    endtask

    task automatic case_loss_stop;
        real      stop_at;
        realtime  stop_time;
        realtime  lost_time;
        real      delay;
        if (!$value$plusargs("stop_at=%f", stop_at)) stop_at = 1.0;
        lock_with_pattern;

        // Stop div8 at the given time after a rising edge
        @(posedge ref_clk);
        #(stop_at) div_running = 1'b0;
        stop_time = $realtime;
        lost_time = -1.0;

        // Time the drop itself, which may come on either edge of ref
        fork
            begin
                @(negedge locked);
                lost_time = $realtime;
            end
        join_none
        for (int i = 1; i <= 8; i++) step(i % 4 < 2);
        disable fork;
        delay = (lost_time - stop_time) / 8.0;
        $display("loss_stop: div8 stopped %.1f ns after a rising edge, lock dropped %.2f cycles later",
                 stop_at, delay);
        check(lost_time > 0.0, "lock kept with div8 stopped");
        check(delay > 0.0 && delay <= 2.0, "lock not dropped within two cycles of the stop");
    endtask

    task automatic case_edge_sampling;
        int late_rise;
        int late_fall;
        int cycles;
        int rise_count;
        int fall_count;
        lock_with_pattern;
        late_rise = 0;
        late_fall = 0;
        cycles = 2000;

        // Hold lock with div8 moving on the sampling edges
        for (int i = 0; i < cycles; i++) begin
            step((i / 2) % 2 == 0);
            check(locked, "lock lost with div8 moving on the sampling edges");
            check(dut.div_rst_n, "div8 reset with its ring on the Johnson cycle");
            rise_count = johnson_count(dut.top.lock.div_rise);
            fall_count = johnson_count(dut.top.lock.div_fall);
            check(rise_count == johnson_count(PRESET_DIV_SAMPLED) || rise_count == (johnson_count(PRESET_DIV_SAMPLED) + 1) % 8,
                  $sformatf("rising sample %b more than one count from its preset", dut.top.lock.div_rise));
            check(fall_count == (rise_count + 4) % 8 || fall_count == (rise_count + 5) % 8 || fall_count == (rise_count + 3) % 8,
                  $sformatf("falling sample %b not four counts on", dut.top.lock.div_fall));
            if (rise_count != johnson_count(PRESET_DIV_SAMPLED)) late_rise++;
            if (fall_count != (johnson_count(PRESET_DIV_SAMPLED) + 4) % 8) late_fall++;
        end
        $display("edge_sampling: %0d cycles locked %0d, rising samples on the later state %0d times, falling %0d times",
                 cycles, locked, late_rise, late_fall);
        check(late_rise > cycles / 10 && late_rise < cycles - cycles / 10,
              "rising samples did not fall on both sides of the move");
    endtask

    task automatic case_sync_latency;
        logic [3:0] old_state;
        logic [3:0] new_state;

        // Jump div8 by three counts just after a rising edge
        step(1'b0);
        step(1'b0);
        old_state = div_state;
        div_offset += 3;
        new_state = johnson(johnson_count(old_state) + 3);
        check(dut.top.lock.div_rise == old_state, "rising sample is not the state old_state the jump");

        // Follow the jump through both synchronisers
        @(negedge ref_clk);
        #0.3;
        check(dut.top.lock.div_fall == ~old_state, "falling sample moved at the first falling edge");
        step(1'b0);
        check(dut.top.lock.div_rise == old_state, "rising sample moved at the first rising edge");
        @(negedge ref_clk);
        #0.3;
        check(dut.top.lock.div_fall == ~new_state, "falling sample did not move at the second falling edge");
        step(1'b0);
        check(dut.top.lock.div_rise == new_state, "rising sample did not move at the second rising edge");
        $display("sync_latency: state %b to %b reached div_rise and div_fall after two edges each",
                 old_state, new_state);
    endtask

    task automatic case_div_state;
        int   state;
        int   held_at;
        int   fell_at;
        int   pulses;
        int   low;
        logic legal;
        logic was_low;
        if (!$value$plusargs("state=%d", state)) state = 0;
        legal = 1'b0;
        for (int c = 0; c < 8; c++) if (johnson(c) == 4'(state)) legal = 1'b1;

        // Hold div8 in the state just after a rising edge
        repeat (4) step(1'b0);
        held_state = 4'(state);
        holding = 1'b1;
        held_at = cycle;
        fell_at = -1;
        pulses = 0;
        low = 0;
        was_low = 1'b0;

        // Count div8's resets, each seen 300 ps after a rising edge
        for (int i = 0; i < 24; i++) begin
            step(i % 4 < 2);
            if (!dut.div_rst_n) begin
                low++;
                if (!was_low) pulses++;
                if (fell_at < 0) fell_at = cycle;
            end
            was_low = !dut.div_rst_n;
        end
        $display("div_state: state %b (s3 to s0) held from cycle %0d, legal %0d, %0d div8 resets of %0d cycles, %s %0d",
                 4'(state), held_at, legal, pulses, low, "first at cycle", fell_at);
        // Expect an unused state met while acquiring to repeat the fine search
        if (legal) begin
            check(low == 0, "div8 reset in a state of the Johnson cycle");
            check(dut.top.state == preset_state(), "sequencer left its preset state");
        end else begin
            check(pulses == 1 && low <= 2, "div8 not reset once, for at most two cycles");
            check(fell_at > held_at && fell_at <= held_at + 2, "div8 not reset within two cycles of the state");
            check(dut.top.state == 4'd5, "sequencer did not go on to the fine search");
        end
    endtask

    initial begin
        realtime release_time;
        if (!$value$plusargs("case=%s", case_name)) case_name = "sign";
        if (!$value$plusargs("release=%f", release_time)) release_time = 6.0;

        // Drive early against the preset, so the first edge shows which it used
        early = case_name == "presets" ? !PRESET_EARLY : PRESET_EARLY;
        pending = PRESET_EARLY;
        #release_time rst_n = 1'b1;

        if (case_name == "sign") case_sign;
        else if (case_name == "capture_edge") case_capture_edge;
        else if (case_name == "acquire_gains") case_acquire_gains;
        else if (case_name == "clamp") case_clamp;
        else if (case_name == "track_step") case_track_step;
        else if (case_name == "sigma_delta_mean") case_sigma_delta_mean;
        else if (case_name == "presets") case_presets;
        else if (case_name == "preset_counters") case_preset_counters;
        else if (case_name == "preset_lock") case_preset_lock;
        else if (case_name == "mode_switch") case_mode_switch;
        else if (case_name == "lock_period") case_lock_period;
        else if (case_name == "no_loss_run") case_no_loss_run;
        else if (case_name == "loss_slip") case_loss_slip;
        else if (case_name == "loss_rail") case_loss_rail;
        else if (case_name == "loss_stop") case_loss_stop;
        else if (case_name == "sync_latency") case_sync_latency;
        else if (case_name == "edge_sampling") case_edge_sampling;
        else if (case_name == "div_state") case_div_state;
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
        #200000;
        $display("FAIL %s: timeout", case_name);
        $finish(0);
    end

endmodule
