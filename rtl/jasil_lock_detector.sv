// ==============================================================================
// jasil_lock_detector.sv  Early share and fine-word spread over a window
// ==============================================================================

`timescale 1ns / 1ps

module jasil_lock_detector #(
    parameter int WINDOW_CYCLES = 128,
    parameter int FINE_SPREAD   = 2
) (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       loop_edge,
    input  logic       active,
    input  logic [1:0] decisions,
    input  logic [5:0] fine_count,
    input  logic [1:0] lock_scale,
    output logic       locked
);

    localparam int ENGINES = 2;

    logic [10:0]        window_cycles;
    logic [ENGINES-1:0] engine_locked;

    assign window_cycles = 11'(WINDOW_CYCLES) << lock_scale;
    assign locked        = |engine_locked;

    // Two windows staggered by half their length, so a window that began
    // inside the transient after the last gear shift is followed half a
    // window later by one that did not.
    for (genvar engine = 0; engine < ENGINES; engine++) begin : windows
        logic [10:0] cycle;
        logic [10:0] delay;
        logic [11:0] early;
        logic [11:0] early_total;
        logic [5:0]  start_fine;
        logic        fine_held;
        logic        fine_held_total;
        logic        first;
        logic        last;
        logic        share_balanced;
        int          fine_offset;

        assign first = (cycle == '0);
        assign last  = (cycle == window_cycles - 11'd1);

        // Window totals including this pair
        assign early_total     = (first ? 12'd0 : early) + 12'(2 - int'(decisions[1]) - int'(decisions[0]));
        assign fine_offset     = int'(fine_count) - (first ? int'(fine_count) : int'(start_fine));
        assign fine_held_total = (first || fine_held)
                                 && fine_offset <= FINE_SPREAD && fine_offset >= -FINE_SPREAD;

        // Early share of the window's decisions within 40 to 60 %
        assign share_balanced = (int'(early_total) * 5 >= int'(window_cycles) * 4)
                             && (int'(early_total) * 5 <= int'(window_cycles) * 6);

        always_ff @(posedge fb or negedge rst_n) begin
            if (!rst_n) begin
                cycle                 <= '0;
                delay                 <= '0;
                early                 <= '0;
                start_fine            <= '0;
                fine_held             <= 1'b0;
                engine_locked[engine] <= 1'b0;
            end else if (loop_edge) begin
                if (!active) begin
                    cycle                 <= '0;
                    delay                 <= (window_cycles >> 1) * 11'(engine);
                    engine_locked[engine] <= 1'b0;
                end else if (delay != '0) begin
                    delay <= delay - 11'd1;
                end else begin
                    if (first) start_fine <= fine_count;
                    early     <= early_total;
                    fine_held <= fine_held_total;
                    cycle     <= last ? '0 : cycle + 11'd1;
                    if (last && share_balanced && fine_held_total) engine_locked[engine] <= 1'b1;
                end
            end
        end
    end

endmodule
