// ==============================================================================
// jasil_fraction_feed.sv  Dithered, saturated fraction for the modulator
// ==============================================================================

`timescale 1ns / 1ps

module jasil_fraction_feed (
    input  logic        fb,
    input  logic        rst_n,
    input  logic        loop_edge,
    input  logic [15:0] fraction,
    input  logic [7:0]  dither,
    output logic [7:0]  frac
);

    logic [8:0]  dithered;
    logic [7:0]  frac_next;

    // Clamp at 255 so that a carry never reaches the integer part. A zero
    // fraction stays zero for every dither word, so the dither unit is still.
    assign dithered  = 9'(({1'b0, fraction} + {9'd0, dither}) >> 8);
    assign frac_next = dithered[8] ? 8'hFF : dithered[7:0];

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)         frac <= 8'd0;
        else if (loop_edge) frac <= frac_next;
    end

endmodule
