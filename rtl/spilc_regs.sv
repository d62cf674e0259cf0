// APB register block

`timescale 1ps / 1ps

module spilc_regs #(
    parameter int   TIMEOUT_CYCLES = 255,
    parameter logic PRESET_ENABLE  = 1'b0
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        ref_clk,
    input  logic        rst_n,
    output logic        enable,
    output logic        override,
    output logic [5:0]  manual_coarse,
    output logic [5:0]  manual_fine,
    output logic [3:0]  acquire_shift,
    output logic [3:0]  pull_in_shift,
    output logic [3:0]  track_shift,
    output logic [9:0]  window,

    input  logic [3:0]  state,
    input  logic [5:0]  coarse,
    input  logic [5:0]  fine,
    input  logic        prop,
    input  logic [13:0] integral,
    input  logic [11:0] count,
    input  logic [11:0] check_count,
    input  logic        locked,
    input  logic        lost,
    input  logic        fail,
    input  logic        dead
);

    // Register addresses
    localparam logic [7:0] CONTROL  = 8'h00;
    localparam logic [7:0] MANUAL   = 8'h04;
    localparam logic [7:0] GAIN     = 8'h08;
    localparam logic [7:0] WINDOW   = 8'h0C;
    localparam logic [7:0] STATUS   = 8'h10;
    localparam logic [7:0] CODES    = 8'h14;
    localparam logic [7:0] INTEGRAL = 8'h18;
    localparam logic [7:0] COUNTS   = 8'h1C;

    // Control fields after reset
    localparam logic [3:0] ACQUIRE_SHIFT = 4'd3;
    localparam logic [3:0] PULL_IN_SHIFT = 4'd5;
    localparam logic [3:0] TRACK_SHIFT   = 4'd6;
    localparam logic [9:0] LOCK_WINDOW   = 10'd256;

    typedef struct packed {
        logic       enable;
        logic       override;
        logic [5:0] manual_coarse;
        logic [5:0] manual_fine;
        logic [3:0] acquire_shift;
        logic [3:0] pull_in_shift;
        logic [3:0] track_shift;
        logic [9:0] window;
    } control_t;

    localparam control_t CONTROL_RESET = {PRESET_ENABLE, 1'b0, 6'd32, 6'd32, ACQUIRE_SHIFT,
                                          PULL_IN_SHIFT, TRACK_SHIFT, LOCK_WINDOW};

    control_t    shadow;
    control_t    control;
    logic [31:0] status_word;
    logic [31:0] codes_word;
    logic [31:0] integral_word;
    logic [31:0] counts_word;
    logic [3:0][31:0] snapshot;
    logic        request;
    logic        acknowledge;
    logic        request_meta;
    logic        request_sync;
    logic        acknowledge_meta;
    logic        acknowledge_sync;
    logic        waiting;
    logic        done;
    logic        error;
    logic [7:0]  timer;
    logic [7:0]  address;
    logic        setup;
    logic        known;
    logic        writable;
    logic [31:0] read_value;

    // Gather the status words
    assign status_word   = {20'd0, dead, fail, lost, locked, 4'd0, state};
    assign codes_word    = {15'd0, prop, 2'd0, fine, 2'd0, coarse};
    assign integral_word = {18'd0, integral};
    assign counts_word   = {4'd0, check_count, 4'd0, count};

    // Decode the address
    assign setup    = psel && !penable;
    assign known    = paddr[1:0] == 2'b00 && paddr < 8'h20;
    assign writable = paddr < STATUS;

    // Choose the word read
    // Control registers read their own shadow; status registers read the
    // snapshot that the ref domain took during this access.
    assign read_value =
        address == CONTROL  ? {30'd0, shadow.override, shadow.enable} :
        address == MANUAL   ? {18'd0, shadow.manual_fine, 2'd0, shadow.manual_coarse} :
        address == GAIN     ? {20'd0, shadow.track_shift, shadow.pull_in_shift, shadow.acquire_shift} :
        address == WINDOW   ? {22'd0, shadow.window} :
        address == STATUS   ? snapshot[0] :
        address == CODES    ? snapshot[1] :
        address == INTEGRAL ? snapshot[2] :
                              snapshot[3];

    // Serve the APB side
    // Every access toggles request and waits for acknowledge to return through
    // two flops, so a write lands in the ref domain before pready and a read
    // returns a snapshot taken after its setup phase. With ref stopped the
    // access ends after TIMEOUT_CYCLES with pslverr, and so does an access
    // that finds the previous one still unanswered. A write that timed out
    // still lands once ref runs.
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            shadow           <= CONTROL_RESET;
            request          <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge_sync <= 1'b0;
            waiting          <= 1'b0;
            done             <= 1'b0;
            error            <= 1'b0;
            timer            <= '0;
            address          <= '0;
            prdata           <= '0;
        end else begin
            acknowledge_meta <= acknowledge;
            acknowledge_sync <= acknowledge_meta;

            if (done && psel && penable) begin
                done  <= 1'b0;
                error <= 1'b0;
            end else if (setup && !done && !waiting) begin
                address <= paddr;
                timer   <= '0;
                if (!known || (pwrite && !writable) || request != acknowledge_sync) begin
                    done  <= 1'b1;
                    error <= 1'b1;
                end else begin
                    waiting <= 1'b1;
                    request <= !request;
                    if (pwrite) begin
                        case (paddr)
                            CONTROL: begin
                                shadow.enable   <= pwdata[0];
                                shadow.override <= pwdata[1];
                            end
                            MANUAL: begin
                                shadow.manual_coarse <= pwdata[5:0];
                                shadow.manual_fine   <= pwdata[13:8];
                            end
                            GAIN: begin
                                shadow.acquire_shift <= pwdata[3:0];
                                shadow.pull_in_shift <= pwdata[7:4];
                                shadow.track_shift   <= pwdata[11:8];
                            end
                            default: shadow.window <= pwdata[9:0];
                        endcase
                    end
                end
            end else if (waiting) begin
                timer <= timer + 8'd1;
                if (request == acknowledge_sync) begin
                    waiting <= 1'b0;
                    done    <= 1'b1;
                    prdata  <= read_value;
                end else if (int'(timer) == TIMEOUT_CYCLES - 1) begin
                    waiting <= 1'b0;
                    done    <= 1'b1;
                    error   <= 1'b1;
                end
            end
        end
    end

    assign pready  = done;
    assign pslverr = done && error;

    // Take each request in the ref domain
    // request passes two flops, so the shadow, written at the same pclk edge
    // that toggled request, has been still for at least one ref cycle when it
    // is copied, and it cannot change again before acknowledge returns. The
    // copy from shadow and the snapshot read by pclk are therefore multi-bit
    // crossings held stable by the handshake, timed as false paths.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            acknowledge  <= 1'b0;
            control      <= CONTROL_RESET;
            snapshot     <= '0;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            if (request_sync != acknowledge) begin
                acknowledge <= request_sync;
                control     <= shadow;
                snapshot    <= {counts_word, integral_word, codes_word, status_word};
            end
        end
    end

    // Hand the control fields to the ref domain
    assign enable        = control.enable;
    assign override      = control.override;
    assign manual_coarse = control.manual_coarse;
    assign manual_fine   = control.manual_fine;
    assign acquire_shift = control.acquire_shift;
    assign pull_in_shift = control.pull_in_shift;
    assign track_shift   = control.track_shift;
    assign window        = control.window;

endmodule
