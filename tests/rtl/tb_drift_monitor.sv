// ==============================================================================
// tb_drift_monitor.sv  Drift flags and their hysteresis in both directions
// ==============================================================================

`timescale 1ns / 1ps

module tb_drift_monitor;

    `include "unit_bench.svh"

    logic       enable     = 1'b1;
    logic       clear      = 1'b0;
    logic [5:0] fine_count = 6'd32;
    logic       drift_low;
    logic       drift_high;

    jasil_drift_monitor dut (.*);

    task automatic apply(input int count);
        fine_count = 6'(count);
        next_loop_edge();
    endtask

    initial begin
        release_reset();
        apply(32);
        check(!drift_low && !drift_high, "mid-scale is clear");

        // Downwards and back
        for (int count = 20; count >= 7; count--) apply(count);
        check(!drift_low, "7 is clear on the way down");
        apply(6);
        check(drift_low, "6 sets drift_low");
        apply(0);
        apply(7);
        check(drift_low, "7 holds drift_low");
        apply(8);
        check(drift_low, "8 holds drift_low");
        apply(9);
        check(!drift_low, "9 clears drift_low");
        apply(7);
        check(!drift_low, "7 stays clear after the clear");

        // Upwards and back
        for (int count = 40; count <= 56; count++) apply(count);
        check(!drift_high, "56 is clear on the way up");
        apply(57);
        check(drift_high, "57 sets drift_high");
        apply(63);
        apply(56);
        check(drift_high, "56 holds drift_high");
        apply(55);
        check(drift_high, "55 holds drift_high");
        apply(54);
        check(!drift_high, "54 clears drift_high");
        apply(56);
        check(!drift_high, "56 stays clear after the clear");
        check(!drift_low, "drift_low untouched near the top");

        // Enable and clear
        enable = 1'b0;
        apply(3);
        check(!drift_low, "no update while disabled");
        enable = 1'b1;
        apply(3);
        check(drift_low, "update when enabled");
        clear = 1'b1;
        apply(3);
        check(!drift_low && !drift_high, "clear wins");

        finish_bench();
    end

endmodule
