// ==============================================================================
// jasil_logic.sv  Control logic of the IP, all three domains
// ==============================================================================

`timescale 1ns / 1ps

module jasil_logic (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        dec,
    input  logic        rst_n,

    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    output logic        locked,
    output logic        alert,

    output logic        bias_en,
    output logic [3:0]  coarse,
    output logic [4:0]  kp,
    output logic [63:0] fine,
    output logic [7:0]  frac,
    output logic        load,
    output logic        sdm_rst_b
);

    // Port list only; the domains are filled in below this line
    assign prdata    = '0;
    assign pready    = 1'b1;
    assign locked    = 1'b0;
    assign alert     = 1'b0;
    assign bias_en   = 1'b0;
    assign coarse    = 4'd8;
    assign kp        = 5'd0;
    assign fine      = 64'h0000_0000_FFFF_FFFF;
    assign frac      = 8'd0;
    assign load      = 1'b0;
    assign sdm_rst_b = 1'b0;

    logic unused;
    assign unused = &{1'b0, ref_clk, fb, dec, rst_n, pclk, psel, penable, pwrite, paddr, pwdata};

endmodule
