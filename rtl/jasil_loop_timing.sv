// ==============================================================================
// jasil_loop_timing.sv  Loop-clock phase, edge enables and load
// ==============================================================================

`timescale 1ns / 1ps

module jasil_loop_timing (
    input  logic fb,
    input  logic rst_n,
    output logic loop_edge,
    output logic midway_edge,
    output logic load
);

    logic loop_clock;

    // Loop-clock phase
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) loop_clock <= 1'b0;
        else        loop_clock <= ~loop_clock;
    end

    assign loop_edge   = ~loop_clock;
    assign midway_edge = loop_clock;

    // Modulator load strobe
    // Taken on the falling edge so that load rises 2 ns after the loop-clock
    // edge and sdm1 sees it first at the 500 MHz edge midway between loop edges.
    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n) load <= 1'b0;
        else        load <= loop_clock;
    end

endmodule
