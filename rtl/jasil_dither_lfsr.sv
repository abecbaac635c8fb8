// ==============================================================================
// jasil_dither_lfsr.sv  Seeded pseudo-random dither word
// ==============================================================================

`timescale 1ns / 1ps

module jasil_dither_lfsr #(
    parameter logic [15:0] SEED = 16'hACE1
) (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       advance,
    output logic [7:0] dither
);

    logic [15:0] state;
    logic [15:0] state_next;

    // Eight shifts per advance
    // The polynomial is x^16 + x^14 + x^13 + x^11 + 1. Stepping eight times
    // gives eight new bits in every dither word, so successive words are not
    // shifted copies of each other.
    function automatic logic [15:0] shift_eight(input logic [15:0] value);
        logic [15:0] shifted;
        shifted = value;
        for (int i = 0; i < 8; i++) begin
            shifted = {shifted[14:0], shifted[15] ^ shifted[13] ^ shifted[12] ^ shifted[10]};
        end
        return shifted;
    endfunction

    assign state_next = shift_eight(state);

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)       state <= SEED;
        else if (advance) state <= state_next;
    end

    assign dither = state[7:0];

endmodule
