// ==============================================================================
// jasil_loss_detector.sv  Loss of lock from share runs and count slips
// ==============================================================================

`timescale 1ns / 1ps

module jasil_loss_detector #(
    parameter int WINDOW_CYCLES = 64,
    parameter int RUN_WINDOWS   = 3
) (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       loop_edge,
    input  logic       active,
    input  logic       judge,
    input  logic       clear,
    input  logic [1:0] decisions,
    input  logic       slip,
    output logic       lost,
    output logic       settled,
    output logic       window_start,
    output logic       settled_end
);

    localparam int DECISIONS = 2 * WINDOW_CYCLES;

    typedef enum logic [1:0] {
        SIDE_NONE  = 2'd0,
        SIDE_LATE  = 2'd1,
        SIDE_EARLY = 2'd2
    } side_t;

    logic [7:0] cycle;
    logic [8:0] early;
    logic [8:0] early_total;
    logic [8:0] early_half;
    logic [8:0] second_half;
    logic       slipped;
    logic       first;
    logic       last;
    side_t      side;
    side_t      side_last;
    logic [1:0] run;
    logic [1:0] run_next;
    logic       balanced;

    assign first       = (cycle == '0);
    assign last        = (int'(cycle) == WINDOW_CYCLES - 1);
    assign early_total = (first ? 9'd0 : early) + 9'(2 - int'(decisions[1]) - int'(decisions[0]));

    // Share outside 20 to 80 % picks a side, inside 40 to 60 % is balanced
    always_comb begin
        if (int'(early_total) * 5 < DECISIONS)          side = SIDE_LATE;
        else if (int'(early_total) * 5 > DECISIONS * 4) side = SIDE_EARLY;
        else                                            side = SIDE_NONE;
    end

    // Settled needs each half of the window balanced on its own, because a
    // phase slewing through the balance point gives one late half and one
    // early half, which add up to a balanced window.
    assign second_half = early_total - early_half;
    assign balanced    = (int'(early_half) * 10 >= DECISIONS * 2)
                      && (int'(early_half) * 10 <= DECISIONS * 3)
                      && (int'(second_half) * 10 >= DECISIONS * 2)
                      && (int'(second_half) * 10 <= DECISIONS * 3);

    assign window_start = first;
    assign settled_end  = loop_edge && active && !clear && last && balanced && !slipped && !slip;

    assign run_next = (side == SIDE_NONE)       ? 2'd0
                    : (side != side_last)       ? 2'd1
                    : (int'(run) < RUN_WINDOWS) ? run + 2'd1
                    : run;

    // ------------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------------

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= '0;
            early      <= '0;
            early_half <= '0;
            slipped    <= 1'b0;
            side_last  <= SIDE_NONE;
            run        <= '0;
            settled    <= 1'b0;
        end else if (clear) begin
            cycle     <= '0;
            side_last <= SIDE_NONE;
            run       <= '0;
            settled   <= 1'b0;
        end else if (loop_edge) begin
            if (!active) begin
                cycle     <= '0;
                side_last <= SIDE_NONE;
                run       <= '0;
                settled   <= 1'b0;
            end else begin
                early   <= early_total;
                slipped <= (!first && slipped) || slip;
                if (int'(cycle) == WINDOW_CYCLES / 2 - 1) early_half <= early_total;
                cycle   <= last ? '0 : cycle + 8'd1;
                if (last) begin
                    side_last <= side;
                    run       <= run_next;
                    settled   <= balanced && !slipped && !slip;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Loss of lock
    // ------------------------------------------------------------------------

    // A slip counts at once; a one-sided share only after RUN_WINDOWS windows
    // in a row, because a 5 ps reference step fills one window from one side.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)                                    lost <= 1'b0;
        else if (clear)                                lost <= 1'b0;
        else if (loop_edge && active && judge && slip) lost <= 1'b1;
        else if (loop_edge && active && judge && last
                 && int'(run_next) >= RUN_WINDOWS)     lost <= 1'b1;
    end

endmodule
