// ==============================================================================
// jasil_integrator.sv  Integral accumulator, 6.16 fixed point
// ==============================================================================

`timescale 1ns / 1ps

module jasil_integrator #(
    parameter logic [21:0] RESET_WORD = {6'd32, 16'd0}
) (
    input  logic        fb,
    input  logic        rst_n,
    input  logic        loop_edge,
    input  logic [1:0]  decisions,
    input  logic [3:0]  ki_shift,
    input  logic        preset,
    input  logic [21:0] preset_word,
    input  logic        hold,
    output logic [5:0]  fine_count,
    output logic [7:0]  fraction_top
);

    localparam int          WIDTH    = 22;
    localparam logic [21:0] WORD_MAX = '1;

    logic [21:0]    word;
    logic [21:0]    word_next;
    logic [WIDTH:0] pair_step;
    logic [WIDTH:0] raised;
    logic [WIDTH:0] lowered;
    logic [21:0]    raised_word;
    logic [21:0]    lowered_word;
    logic [21:0]    stepped;

    // Pair step
    // Two equal decisions move the word by 2 ki = 2^(17 - ki_shift) LSB, and a
    // mixed pair cancels. Saturation is applied once to the pair.
    assign pair_step = (WIDTH + 1)'(1) << (5'd17 - {1'b0, ki_shift});
    assign raised    = {1'b0, word} + pair_step;
    assign lowered   = {1'b0, word} - pair_step;

    assign raised_word  = raised[WIDTH]  ? WORD_MAX : raised[WIDTH-1:0];
    assign lowered_word = lowered[WIDTH] ? '0       : lowered[WIDTH-1:0];
    assign stepped      = (decisions == 2'b11) ? raised_word
                        : (decisions == 2'b00) ? lowered_word
                        : word;

    // Next value at the loop-clock edge
    assign word_next = !loop_edge ? word
                     : preset     ? preset_word
                     : hold       ? word
                     : stepped;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) word <= RESET_WORD;
        else        word <= word_next;
    end

    assign fine_count    = word[21:16];
    assign fraction_top  = word_next[15:8];

endmodule
