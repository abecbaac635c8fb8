// ==============================================================================
// tb_watchdog.sv  Reference loss, hold release and count difference
// ==============================================================================

`timescale 1ns / 1ps

module tb_watchdog;

    `include "unit_bench.svh"

    logic ref_toggle       = 1'b0;
    logic hold_enable      = 1'b1;
    logic release_hold     = 1'b0;
    logic clear_difference = 1'b0;
    logic hold;
    logic slip;
    logic aid_raise;
    logic aid_lower;

    bit  ref_running = 1'b1;
    real ref_tick    = 8.0;
    int  quiet;

    jasil_reference_watchdog dut (.*);

    // 125 MHz reference tick, 3 ns away from the loop edges
    initial begin
        #3;
        forever begin
            #(ref_tick) if (ref_running) ref_toggle = ~ref_toggle;
        end
    end

    task automatic pulse_release();
        @(negedge fb);
        release_hold = 1'b1;
        @(negedge fb);
        release_hold = 1'b0;
    endtask

    task automatic pulse_clear();
        @(negedge fb);
        clear_difference = 1'b1;
        @(negedge fb);
        clear_difference = 1'b0;
    endtask

    initial begin
        release_reset();
        repeat (50) next_loop_edge();
        pulse_clear();
        repeat (200) begin
            next_loop_edge();
            if (slip) break;
        end
        check(!hold && !slip, "reference present, no hold, no slip");

        // Dropout
        ref_running = 1'b0;
        quiet = 0;
        while (!hold && quiet < 20) begin
            next_loop_edge();
            quiet++;
        end
        check(hold && quiet >= 8 && quiet <= 10,
              $sformatf("hold after 8 loop cycles without reference (%0d)", quiet));
        repeat (100) next_loop_edge();
        check(hold && !slip, "no slip in hold");

        // Return and release
        ref_running = 1'b1;
        repeat (8) next_loop_edge();
        check(hold, "hold stays until released");
        pulse_release();
        pulse_clear();
        next_loop_edge();
        check(!hold, "release clears hold");
        repeat (100) next_loop_edge();
        check(!slip, "no slip after the clear");

        // Hold disabled
        hold_enable = 1'b0;
        ref_running = 1'b0;
        repeat (2) next_loop_edge();
        check(!hold && !slip, "two quiet loop cycles, no hold, no slip yet");
        repeat (30) next_loop_edge();
        check(!hold && !slip, "no hold when disabled, and no slip while the reference is away");
        ref_running = 1'b1;
        repeat (2) next_loop_edge();
        check(slip && aid_lower && !aid_raise, "loop ran ahead, slip and aid_lower on return");
        hold_enable = 1'b1;
        pulse_clear();
        next_loop_edge();
        check(!slip, "clear removes the slip");

        // Slow loop: reference 5 % faster
        ref_tick = 7.6;
        repeat (60) next_loop_edge();
        check(slip && aid_raise && !aid_lower, "reference running ahead sets aid_raise");
        ref_tick = 8.0;
        pulse_clear();

        finish_bench();
    end

endmodule
