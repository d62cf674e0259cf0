// Top with an unreset fine code

`timescale 1ps / 1ps

// Holds fine in flops without a reset that load only while enabled, so after
// reset exactly its six bits stay unknown and the reset test must count them.
module spilc_top (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [3:0]  div_state,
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
    output logic        en,
    output logic        div_rst_n,
    output logic [5:0]  coarse,
    output logic [5:0]  fine,
    output logic        prop,
    output logic [42:0] on_units,
    output logic [42:0] off_units,
    output logic        locked,
    output logic        fail
);

    logic [3:0] state;

    always_ff @(posedge ref_clk) begin
        if (en) fine <= 6'd12;
    end

    assign state     = 4'd0;
    assign prdata    = '0;
    assign pready    = 1'b1;
    assign pslverr   = 1'b0;
    assign en        = 1'b0;
    assign div_rst_n = 1'b0;
    assign coarse    = 6'd32;
    assign prop      = 1'b0;
    assign on_units  = '0;
    assign off_units = '1;
    assign locked    = 1'b0;
    assign fail      = 1'b0;

endmodule
