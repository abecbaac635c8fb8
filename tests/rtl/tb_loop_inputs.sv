// ==============================================================================
// tb_loop_inputs.sv  Acquisition term, count aid and hold of the loop core
// ==============================================================================

`timescale 1ns / 1ps

module tb_loop_inputs;

    logic hold        = 1'b0;
    logic acquisition = 1'b0;
    logic aid_raise   = 1'b0;
    logic aid_lower   = 1'b0;

    `include "loop_bench.svh"

    bit          was_loop_edge;
    logic [1:0]  pair;
    logic [21:0] start_word;
    logic [3:0]  held_coarse;
    logic [4:0]  held_kp;
    logic [7:0]  held_frac;
    logic [63:0] held_fine;
    logic [21:0] held_word;
    int          shown;

    function automatic int term_of(input logic [1:0] value);
        return (value == 2'b11) ? 4 : (value == 2'b00) ? -4 : 0;
    endfunction

    function automatic int clamp(input int value);
        return (value < 0) ? 0 : (value > 63) ? 63 : value;
    endfunction

    // One loop cycle of random decisions; returns after the falling edge that
    // follows the midway edge, with the pair that the loop-clock edge took
    task automatic loop_cycle_random(output logic [1:0] taken);
        do drive(1'(draw(2)), was_loop_edge); while (was_loop_edge);
        @(negedge fb);
        taken = dut.pair;
        #0.1 dec = 1'(draw(2));
        next_loop_edge();
        next_midway_edge();
        @(negedge fb);
        #0.1;
    endtask

    initial begin
        gear_kp       = 5'd31;
        gear_ki_shift = 4'd6;
        reset_loop();

        // Acquisition term over the whole range
        acquisition = 1'b1;
        for (int n = 0; n < 3000; n++) begin
            loop_cycle_random(pair);
            shown = clamp(int'(word() >> 16) + term_of(pair));
            check(fine == thermometer(shown),
                  $sformatf("term: word %h pair %b shows %0d, fine has %0d ones",
                            word(), pair, shown, $countones(fine)));
            if (n % 500 == 0) begin
                manual   = 1'b1;
                ovr_fine = 6'(draw(64));
                next_loop_edge();
                manual   = 1'b0;
            end
        end

        // Near both rails
        manual   = 1'b1;
        ovr_fine = 6'd1;
        ovr_frac = 16'd0;
        next_loop_edge();
        manual = 1'b0;
        loop_cycle_random(pair);
        check($countones(fine) == clamp(int'(word() >> 16) + term_of(pair)), "term clamped at 0");
        manual   = 1'b1;
        ovr_fine = 6'd62;
        next_loop_edge();
        manual = 1'b0;
        loop_cycle_random(pair);
        check($countones(fine) == clamp(int'(word() >> 16) + term_of(pair)), "term clamped at 63");

        // Term removed
        acquisition = 1'b0;
        repeat (20) begin
            loop_cycle_random(pair);
            check(fine == thermometer(int'(word() >> 16)), "no term outside acquisition");
        end

        // Count aid overrides the detector
        manual   = 1'b1;
        ovr_fine = 6'd32;
        next_loop_edge();
        manual    = 1'b0;
        aid_lower = 1'b1;
        start_word    = word();
        repeat (10) begin
            @(negedge fb);
            #0.1 dec = 1'b1;
            next_loop_edge();
        end
        check(word() == start_word - 22'd20480, $sformatf("aid_lower steps down against late decisions (%h)", word()));
        aid_lower = 1'b0;
        aid_raise = 1'b1;
        start_word    = word();
        repeat (10) begin
            @(negedge fb);
            #0.1 dec = 1'b0;
            next_loop_edge();
        end
        check(word() == start_word + 22'd20480, $sformatf("aid_raise steps up against early decisions (%h)", word()));
        aid_raise = 1'b0;

        // Hold freezes every code
        acquisition = 1'b1;
        loop_cycle_random(pair);
        hold = 1'b1;
        next_loop_edge();
        next_midway_edge();
        held_coarse = coarse;
        held_kp     = kp;
        held_frac   = frac;
        held_fine   = fine;
        held_word   = word();
        repeat (200) begin
            drive(1'(draw(2)), was_loop_edge);
            if (draw(20) == 0) manual = ~manual;
            gear_kp    = 5'(draw(32));
            ovr_coarse = 4'(draw(16));
            check(coarse == held_coarse && kp == held_kp && frac == held_frac
                  && fine == held_fine && word() == held_word && sdm_rst_b,
                  "codes frozen in hold");
        end
        manual = 1'b0;
        hold   = 1'b0;
        repeat (50) loop_cycle_random(pair);
        check(word() != held_word, "word moves again after hold");

        finish_bench();
    end

endmodule
