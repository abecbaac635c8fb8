// ==============================================================================
// tb_loss_detector.sv  Share runs, count slips and the settled flag
// ==============================================================================

`timescale 1ns / 1ps

module tb_loss_detector;

    `include "unit_bench.svh"

    logic       active    = 1'b1;
    logic       judge     = 1'b1;
    logic       clear     = 1'b0;
    logic [1:0] decisions = 2'b10;
    logic       slip      = 1'b0;
    logic       lost;
    logic       settled;
    logic       window_start;
    logic       settled_end;
    int         settled_ends = 0;

    jasil_loss_detector dut (.*);

    always @(posedge fb) if (settled_end) settled_ends++;

    // One 64-cycle window with the given number of early decisions of 128,
    // spread evenly over the window
    task automatic window(input int early);
        for (int cycle = 0; cycle < 64; cycle++) begin
            int due;
            due = (early * (cycle + 1) + 32) / 64 - (early * cycle + 32) / 64;
            decisions = (due >= 2) ? 2'b00 : (due == 1) ? 2'b01 : 2'b11;
            next_loop_edge();
        end
    endtask

    // A window whose first half is all late and second half all early
    task automatic slewing_window();
        for (int cycle = 0; cycle < 64; cycle++) begin
            decisions = (cycle < 32) ? 2'b11 : 2'b00;
            next_loop_edge();
        end
    endtask

    task automatic restart();
        clear = 1'b1;
        @(posedge fb);
        #1 clear = 1'b0;
        // Realign to the window start after the clear
        while (dut.cycle != 0) next_loop_edge();
    endtask

    initial begin
        release_reset();
        restart();
        check(window_start, "window start flagged after a clear");

        // Balanced windows
        window(64);
        check(settled && !lost, "50 % settles and keeps lock");
        check(settled_ends == 1, "one settled-end pulse for one settled window");
        window(52);
        check(settled, "52 of 128 (40.6 %) settles");
        window(51);
        check(!settled, "51 of 128 (39.8 %) does not settle");
        check(settled_ends == 2, "no settled-end pulse for an unsettled window");
        window(76);
        check(settled, "76 of 128 (59.4 %) settles");
        window(77);
        check(!settled, "77 of 128 (60.2 %) does not settle");
        slewing_window();
        check(!settled && !lost, "a late half and an early half do not settle");

        // One and two windows on one side do not drop lock
        window(128);
        check(!lost, "one early window keeps lock");
        window(64);
        window(128);
        window(128);
        check(!lost, "two early windows keep lock");
        window(64);
        check(!lost, "balanced window resets the run");

        // Three in a row do
        window(110);
        window(120);
        check(!lost, "two early windows of three");
        window(103);
        check(lost, "three early windows (103 of 128 is 80.5 %) drop lock");

        restart();
        check(!lost, "clear removes loss");
        window(0);
        window(10);
        window(25);
        check(lost, "three late windows (25 of 128 is 19.5 %) drop lock");

        restart();
        window(26);
        window(26);
        window(26);
        check(!lost, "26 of 128 (20.3 %) is inside the band");
        window(102);
        window(102);
        window(102);
        check(!lost, "102 of 128 (79.7 %) is inside the band");

        // Sides must agree
        window(0);
        window(128);
        window(0);
        window(128);
        check(!lost, "alternating sides keep lock");

        // Judging off
        judge = 1'b0;
        window(0);
        window(0);
        window(0);
        check(!lost, "no loss without judging");
        check(!settled, "one-sided window is not settled");
        judge = 1'b1;

        // Count slip at once
        restart();
        window(64);
        repeat (10) next_loop_edge();
        slip = 1'b1;
        next_loop_edge();
        slip = 1'b0;
        check(lost, "count slip drops lock at the next loop edge");
        restart();
        window(64);
        slip = 1'b1;
        next_loop_edge();
        slip = 1'b0;
        judge = 1'b0;
        window(64);
        check(!settled, "window with a slip is not settled");
        judge = 1'b1;

        // Inactive while blanked
        restart();
        active = 1'b0;
        slip   = 1'b1;
        window(0);
        window(0);
        window(0);
        check(!lost && !settled, "inactive detector neither loses nor settles");
        slip   = 1'b0;
        active = 1'b1;

        finish_bench();
    end

endmodule
