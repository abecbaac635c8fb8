// ==============================================================================
// jasil_fraction_feed.sv  Fraction register for the modulator
// ==============================================================================

`timescale 1ns / 1ps

module jasil_fraction_feed (
    input  logic        fb,
    input  logic        rst_n,
    input  logic        loop_edge,
    input  logic [7:0]  fraction,
    output logic [7:0]  frac
);

    // Top byte of the fraction
    // No dither is added below the modulator's LSB. Near a whole count it made
    // the modulator's residue wander at random, and the loop chased it. The
    // carry needs no clamp, because the array's unit above the count is the
    // one the modulator drives.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)         frac <= 8'd0;
        else if (loop_edge) frac <= fraction;
    end

endmodule
