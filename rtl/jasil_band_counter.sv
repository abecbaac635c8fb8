// ==============================================================================
// jasil_band_counter.sv  Loop-clock count inside the search window
// ==============================================================================

`timescale 1ns / 1ps

module jasil_band_counter (
    input  logic        fb,
    input  logic        rst_n,
    input  logic        loop_edge,
    input  logic        gate,
    input  logic        hold,
    output logic [15:0] count,
    output logic        window_open
);

    logic gate_seen;
    logic gate_last;

    jasil_synchroniser gate_sync (
        .clk   (fb),
        .rst_n (rst_n),
        .d     (gate),
        .q     (gate_seen)
    );

    // Both ends of the window pass the same synchroniser, so the count is
    // the window length in loop cycles within one count.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            gate_last <= 1'b0;
            count     <= '0;
        end else if (loop_edge && !hold) begin
            gate_last <= gate_seen;
            if (gate_seen && !gate_last) count <= 16'd1;
            else if (gate_seen && count != '1) count <= count + 16'd1;
        end
    end

    assign window_open = gate_seen;

endmodule
