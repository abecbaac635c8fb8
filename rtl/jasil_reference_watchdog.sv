// ==============================================================================
// jasil_reference_watchdog.sv  Reference loss, hold and count difference
// ==============================================================================

`timescale 1ns / 1ps

module jasil_reference_watchdog #(
    parameter int LOSS_CYCLES = 8,
    parameter int SLIP_COUNTS = 2
) (
    input  logic fb,
    input  logic rst_n,
    input  logic loop_edge,
    input  logic ref_toggle,
    input  logic hold_enable,
    input  logic release_hold,
    input  logic clear_difference,
    output logic hold,
    output logic slip,
    output logic aid_raise,
    output logic aid_lower
);

    localparam logic signed [7:0] SLIP_LIMIT     = 8'(SLIP_COUNTS);
    localparam logic signed [7:0] DIFFERENCE_MAX = 8'sd127;

    logic              toggle_seen;
    logic              toggle_last;
    logic              reference_edge;
    logic [3:0]        quiet_cycles;
    logic              step_up;
    logic              step_down;
    logic              judged;
    logic signed [7:0] difference;

    // ------------------------------------------------------------------------
    // Reference ticks seen on the loop clock
    // ------------------------------------------------------------------------

    jasil_synchroniser toggle_sync (
        .clk   (fb),
        .rst_n (rst_n),
        .d     (ref_toggle),
        .q     (toggle_seen)
    );

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) toggle_last <= 1'b0;
        else        toggle_last <= toggle_seen;
    end

    assign reference_edge = toggle_seen != toggle_last;

    // ------------------------------------------------------------------------
    // Watchdog and hold
    // ------------------------------------------------------------------------

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            quiet_cycles <= '0;
            hold         <= 1'b0;
        end else begin
            if (reference_edge)                                     quiet_cycles <= '0;
            else if (loop_edge && int'(quiet_cycles) < LOSS_CYCLES) quiet_cycles <= quiet_cycles + 4'd1;

            if (release_hold)                                          hold <= 1'b0;
            else if (hold_enable && int'(quiet_cycles) == LOSS_CYCLES) hold <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Count difference
    // ------------------------------------------------------------------------

    // Loop-clock edges less reference ticks, both at 125 MHz in lock. It is
    // frozen in hold, because the loop clock runs on while the reference is
    // away.
    assign step_up   = loop_edge && !reference_edge && difference != DIFFERENCE_MAX;
    assign step_down = reference_edge && !loop_edge && difference != -DIFFERENCE_MAX;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n)                difference <= '0;
        else if (clear_difference) difference <= '0;
        else if (hold)             difference <= difference;
        else if (step_up)          difference <= difference + 8'sd1;
        else if (step_down)        difference <= difference - 8'sd1;
    end

    // A loop cycle with no reference tick is a dropout, not a slip, so the
    // difference is not judged until the reference is back or hold is over.
    assign judged    = (quiet_cycles < 4'd2) && !hold;
    assign aid_lower = judged && difference >= SLIP_LIMIT;
    assign aid_raise = judged && difference <= -SLIP_LIMIT;
    assign slip      = aid_lower || aid_raise;

endmodule
