// ==============================================================================
// jasil_thermometer.sv  Registered thermometer code of the fine word
// ==============================================================================

`timescale 1ns / 1ps

module jasil_thermometer #(
    parameter logic [5:0] RESET_COUNT = 6'd32
) (
    input  logic        fb,
    input  logic        rst_n,
    input  logic        midway_edge,
    input  logic [5:0]  count,
    output logic [63:0] fine
);

    localparam logic [63:0] ALL_ONES = '1;

    // Launched at the midway edge
    // The array retimes fine on the next falling edge of fb, the edge at which
    // sdm1 first adds the fraction it loads here, so fine has half an fb
    // period (2 ns) to cross the block before it is taken.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)           fine <= ~(ALL_ONES << RESET_COUNT);
        else if (midway_edge) fine <= ~(ALL_ONES << count);
    end

endmodule
