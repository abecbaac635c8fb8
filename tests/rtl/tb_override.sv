// ==============================================================================
// tb_override.sv  OVERRIDE preset, release and fraction hold
// ==============================================================================

`timescale 1ns / 1ps

module tb_override;

    `include "loop_bench.svh"

    localparam logic [21:0] PRESET = {6'd40, 16'h8000};

    bit          was_loop_edge;
    logic [21:0] expected;

    // Drives one loop cycle of decisions and returns after the loop-clock edge
    task automatic loop_cycle(input bit value);
        do drive(value, was_loop_edge); while (!was_loop_edge);
    endtask

    initial begin
        reset_loop();
        check(coarse == 4'd8 && kp == 5'd0, "reset codes are band 8 and kp 0");

        // Preset
        manual        = 1'b1;
        ovr_coarse    = 4'd5;
        ovr_kp        = 5'd31;
        ovr_fine      = PRESET[21:16];
        ovr_frac      = PRESET[15:0];
        gear_kp       = 5'd3;
        gear_ki_shift = 4'd10;
        loop_cycle(1'b1);
        check(coarse == 4'd5, "coarse follows ovr_coarse");
        check(kp == 5'd31, "kp follows ovr_kp");
        check(word() == PRESET, "word loaded from ovr_fine and ovr_frac");
        check(frac == 8'h80, "frac from the preset fraction");
        next_midway_edge();
        @(negedge fb);
        #0.1;
        check(fine == thermometer(40), "fine word from ovr_fine");
        repeat (20) loop_cycle(1'b1);
        check(word() == PRESET, "preset holds against late decisions");
        ovr_fine = 6'd41;
        loop_cycle(1'b1);
        check(word() == {6'd41, 16'h8000}, "preset follows ovr_fine while manual");
        ovr_fine = 6'd40;
        loop_cycle(1'b1);

        // Release with every decision late
        manual   = 1'b0;
        expected = PRESET;
        for (int n = 1; n <= 50; n++) begin
            loop_cycle(1'b1);
            expected = expected + 22'd128;
            check(word() == expected, $sformatf("cycle %0d after release word %h", n, word()));
            check(kp == 5'd3, "kp follows gear_kp after release");
            check(coarse == 4'd5, "coarse holds ovr_coarse after release");
            if (n == 10) ovr_coarse = 4'd9;
        end
        next_midway_edge();

        // Gear change at the next loop-clock edge
        gear_ki_shift = 4'd6;
        loop_cycle(1'b1);
        check(fine == thermometer(int'(expected >> 16)), "fine word follows the integration");
        expected = expected + 22'd2048;
        check(word() == expected, "ki_shift 6 takes effect at the next edge");

        // Fraction hold
        ovr_frac_hold = 1'b1;
        gear_kp       = 5'd8;
        repeat (20) loop_cycle(1'b1);
        check(word() == expected, "hold freezes the word");
        check(kp == 5'd8, "kp follows gear_kp during hold");
        ovr_frac_hold = 1'b0;
        loop_cycle(1'b0);
        check(word() == expected, "mixed pair across the release of hold");
        loop_cycle(1'b0);
        check(word() == expected - 22'd2048, "integrates down after hold");
        loop_cycle(1'b0);
        check(word() == expected - 22'd4096, "integrates down after hold");

        // Preset wins over hold
        ovr_frac_hold = 1'b1;
        manual        = 1'b1;
        loop_cycle(1'b0);
        check(word() == PRESET && coarse == 4'd9 && kp == 5'd31, "manual again loads every code");

        finish_bench();
    end

endmodule
