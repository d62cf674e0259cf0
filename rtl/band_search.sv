// Coarse and fine band search

`timescale 1ps / 1ps

// The settling cycles after each code change cover the synchronisers and the
// bank's switching transient. The codes leave reset at PRESET_COARSE and
// PRESET_FINE, which a co-simulation sets to the codes of a search taken as
// done.
module band_search #(
    parameter int         SETTLE_CYCLES = 8,
    parameter int         WINDOW_CYCLES = 256,
    parameter int         RAIL_MARGIN   = 8,
    parameter int         RESTART_LIMIT = 4,
    parameter logic [5:0] PRESET_COARSE = 6'd32,
    parameter logic [5:0] PRESET_FINE   = 6'd12
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        search_coarse,
    input  logic        search_fine,
    input  logic [5:0]  coarse_start,
    input  logic [5:0]  fine_start,
    input  logic [3:0]  div_rise,
    input  logic [3:0]  div_fall,
    input  logic        ignore_div,
    input  logic        div_unused,
    output logic        fine_phase,
    output logic        done,
    output logic        dead,
    output logic        rail_low,
    output logic        rail_high,
    output logic [5:0]  coarse,
    output logic [5:0]  fine,
    output logic [5:0]  coarse_next,
    output logic [5:0]  fine_next,
    output logic [11:0] count,
    output logic [11:0] check_count
);

    // Eight div8 states a reference cycle at 4.0 GHz
    localparam int          TARGET      = 8 * WINDOW_CYCLES;
    localparam logic [5:0]  COARSE_FINE = 6'd12;
    localparam logic [8:0]  LAST_CYCLE  = 9'(SETTLE_CYCLES + WINDOW_CYCLES - 1);
    localparam logic [8:0]  FIRST_COUNT = 9'(SETTLE_CYCLES);

    typedef enum logic [1:0] {IDLE, COARSE, FINE, CHECK} phase_t;

    phase_t      phase;
    logic        fine_searched;
    logic [2:0]  bit_index;
    logic [8:0]  cycle;
    logic [2:0]  restarts;
    logic [11:0] total;
    logic [3:0]  rise_previous;
    logic [2:0]  first_half;
    logic [2:0]  second_half;
    logic [3:0]  increment;
    logic        stalled;
    logic        unused;
    logic [11:0] total_next;
    logic        counting;
    logic        keep;
    logic [5:0]  trial_bit;
    logic [5:0]  next_bit;

    // Decode a Johnson state into its count
    function automatic logic [2:0] johnson_count(input logic [3:0] state);
        logic [2:0] ones;
        ones = {2'b00, state[0]} + {2'b00, state[1]} + {2'b00, state[2]} + {2'b00, state[3]};
        johnson_count = state[3] ? 3'd0 - ones : ones;
    endfunction

    // Count div8 states over one reference cycle
    // A whole cycle holds eight states at 4 GHz, which modulo 8 reads as none,
    // so the cycle is counted as its two halves of about four states each. The
    // halves run from the rising sample before div_rise to div_fall and on to
    // div_rise, which is the later sample in the ref domain. A window's
    // total telescopes to its last sample less its first, so a sample that
    // resolves late in its synchroniser moves the total by one count at most.
    assign first_half  = johnson_count(div_fall) - johnson_count(rise_previous);
    assign second_half = johnson_count(div_rise) - johnson_count(div_fall);
    assign counting    = phase != IDLE && cycle >= FIRST_COUNT;
    assign total_next  = total + {8'd0, increment};
    assign keep        = int'(total_next) >= TARGET;

    // Pick the bit on trial and the next one
    assign trial_bit = 6'd1 << bit_index;
    assign next_bit  = bit_index == 3'd0 ? 6'd0 : 6'd1 << (bit_index - 3'd1);

    // Register each cycle's count before the window adds it
    // div_rise and the divider check come from the falling edge, which leaves
    // half a cycle, too little for the window's sum. Registered, the counts
    // and the restarts follow the divider one cycle later, within the
    // settling cycles of every window.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_previous <= '0;
            increment     <= '0;
            stalled       <= 1'b0;
            unused        <= 1'b0;
        end else begin
            rise_previous <= div_rise;
            increment     <= {1'b0, first_half} + {1'b0, second_half};
            stalled       <= first_half == 3'd0 || second_half == 3'd0;
            unused        <= div_unused;
        end
    end

    // Form the next codes
    // The bank's line flip-flops take them a cycle ahead, so the lines change
    // on the same edge as the codes.
    always_comb begin
        coarse_next = coarse;
        fine_next   = fine;
        if (start) begin
            if (search_coarse) begin
                coarse_next = 6'd32;
                fine_next   = COARSE_FINE;
            end else if (search_fine) begin
                coarse_next = coarse_start;
                fine_next   = 6'd32;
            end else begin
                coarse_next = coarse_start;
                fine_next   = fine_start;
            end
        end else if (phase != IDLE && !unused && !ignore_div && !(counting && stalled)
                     && cycle == LAST_CYCLE) begin
            if (phase == COARSE) begin
                coarse_next = (keep ? coarse : coarse & ~trial_bit) | next_bit;
                if (bit_index == 3'd0) fine_next = 6'd32;
            end else if (phase == FINE) begin
                fine_next = (keep ? fine : fine & ~trial_bit) | next_bit;
            end
        end
    end

    // Step the search
    // A code that keeps the oscillator at or above 4.0 GHz keeps its bit, so
    // each search ends on the highest code, the most capacitance, still at or
    // above the target. A fine search that ends within the acquire gear's
    // kick of 8 codes from either end counts as ended on a rail: the kick
    // would clamp on one side, and the phase would then slew at only the few
    // codes left towards that rail. A div8 reset throws the window's count
    // away and starts the window again after its settling cycles. A divider
    // that leaves its Johnson cycle again at once, as with a state line
    // stuck, would restart the window for ever, so RESTART_LIMIT states of the
    // unused cycle within one window end the search as on a dead divider.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            fine_searched <= 1'b0;
            bit_index     <= '0;
            cycle         <= '0;
            restarts      <= '0;
            total         <= '0;
            done          <= 1'b0;
            dead          <= 1'b0;
            rail_low      <= 1'b0;
            rail_high     <= 1'b0;
            coarse        <= PRESET_COARSE;
            fine          <= PRESET_FINE;
            count         <= '0;
            check_count   <= '0;
        end else begin
            done   <= 1'b0;
            coarse <= coarse_next;
            fine   <= fine_next;

            if (start) begin
                bit_index     <= 3'd5;
                cycle         <= '0;
                restarts      <= '0;
                total         <= '0;
                dead          <= 1'b0;
                rail_low      <= 1'b0;
                rail_high     <= 1'b0;
                fine_searched <= search_coarse || search_fine;
                if (search_coarse)    phase <= COARSE;
                else if (search_fine) phase <= FINE;
                else                  phase <= CHECK;
            end else if (phase != IDLE) begin
                if (unused && int'(restarts) == RESTART_LIMIT - 1) begin
                    // Abandon the search on a divider that keeps leaving its cycle
                    phase <= IDLE;
                    dead  <= 1'b1;
                    done  <= 1'b1;
                end else if (unused || ignore_div) begin
                    // Restart the window over a div8 reset
                    if (unused) restarts <= restarts + 3'd1;
                    cycle <= '0;
                    total <= '0;
                end else if (counting && stalled) begin
                    // Abandon the search on a dead divider
                    phase <= IDLE;
                    dead  <= 1'b1;
                    done  <= 1'b1;
                end else if (cycle == LAST_CYCLE) begin
                    cycle    <= '0;
                    restarts <= '0;
                    total    <= '0;
                    count    <= total_next;
                    case (phase)
                        COARSE: begin
                            if (bit_index == 3'd0) begin
                                phase     <= FINE;
                                bit_index <= 3'd5;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                        FINE: begin
                            if (bit_index == 3'd0) phase <= CHECK;
                            else                   bit_index <= bit_index - 3'd1;
                        end
                        default: begin
                            phase       <= IDLE;
                            done        <= 1'b1;
                            check_count <= total_next;
                            rail_low    <= fine_searched && int'(fine) < RAIL_MARGIN;
                            rail_high   <= fine_searched && int'(fine) > 63 - RAIL_MARGIN;
                        end
                    endcase
                end else begin
                    cycle <= cycle + 9'd1;
                    if (counting) total <= total_next;
                end
            end
        end
    end

    assign fine_phase = phase == FINE || phase == CHECK;

endmodule
