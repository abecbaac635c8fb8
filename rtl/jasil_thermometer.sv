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

    logic [5:0] count_taken;

    // Count taken at the midway edge
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)           count_taken <= RESET_COUNT;
        else if (midway_edge) count_taken <= count;
    end

    // The array follows on the next falling edge of fb, one 500 MHz edge after
    // sdm1 loads frac. sdm1 first adds the new frac at that edge, so the count
    // and the dither of its fraction reach the tank together.
    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n) fine <= ~(ALL_ONES << RESET_COUNT);
        else        fine <= ~(ALL_ONES << count_taken);
    end

endmodule
