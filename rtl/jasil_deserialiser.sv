// ==============================================================================
// jasil_deserialiser.sv  Two-decision front register at 250 MHz
// ==============================================================================

`timescale 1ns / 1ps

module jasil_deserialiser (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       dec,
    output logic [1:0] decisions
);

    // Reset to one late and one early decision so that the first loop-clock
    // edge after reset leaves the accumulator where it is.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) decisions <= 2'b10;
        else        decisions <= {decisions[0], dec};
    end

endmodule
