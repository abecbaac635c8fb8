// ==============================================================================
// jasil_drift_monitor.sv  Fine word near either rail, with hysteresis
// ==============================================================================

`timescale 1ns / 1ps

module jasil_drift_monitor #(
    parameter int LOW_SET    = 6,
    parameter int LOW_CLEAR  = 9,
    parameter int HIGH_SET   = 57,
    parameter int HIGH_CLEAR = 54
) (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       loop_edge,
    input  logic       enable,
    input  logic       clear,
    input  logic [5:0] fine_count,
    output logic       drift_low,
    output logic       drift_high
);

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            drift_low  <= 1'b0;
            drift_high <= 1'b0;
        end else if (clear) begin
            drift_low  <= 1'b0;
            drift_high <= 1'b0;
        end else if (loop_edge && enable) begin
            if (int'(fine_count) <= LOW_SET)        drift_low <= 1'b1;
            else if (int'(fine_count) >= LOW_CLEAR) drift_low <= 1'b0;

            if (int'(fine_count) >= HIGH_SET)        drift_high <= 1'b1;
            else if (int'(fine_count) <= HIGH_CLEAR) drift_high <= 1'b0;
        end
    end

endmodule
