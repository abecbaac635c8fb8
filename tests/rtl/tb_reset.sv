// ==============================================================================
// tb_reset.sv  Reset values and unknown-free outputs
// ==============================================================================

`timescale 1ns / 1ps

module tb_reset;

    `include "loop_bench.svh"

    bit was_loop_edge;

    task automatic inputs_unknown();
        dec           = 1'bx;
        manual        = 1'bx;
        ovr_coarse    = 'x;
        ovr_fine      = 'x;
        ovr_frac      = 'x;
        ovr_frac_hold = 1'bx;
        ovr_kp        = 'x;
        gear_kp       = 'x;
        gear_ki_shift = 'x;
    endtask

    task automatic inputs_known();
        dec           = 1'b0;
        manual        = 1'b0;
        ovr_coarse    = 4'd3;
        ovr_fine      = 6'd50;
        ovr_frac      = 16'h4321;
        ovr_frac_hold = 1'b0;
        ovr_kp        = 5'd31;
        gear_kp       = 5'd8;
        gear_ki_shift = 4'd6;
    endtask

    task automatic check_known(input string when);
        // One output at a time, because Icarus 13 reports a false unknown
        // from $isunknown on vectors wider than 64 bits.
        check(!$isunknown(coarse),    $sformatf("coarse %b %s", coarse, when));
        check(!$isunknown(kp),        $sformatf("kp %b %s", kp, when));
        check(!$isunknown(fine),      $sformatf("fine %h %s", fine, when));
        check(!$isunknown(frac),      $sformatf("frac %b %s", frac, when));
        check(!$isunknown(load),      $sformatf("load %b %s", load, when));
        check(!$isunknown(sdm_rst_b), $sformatf("sdm_rst_b %b %s", sdm_rst_b, when));
    endtask

    task automatic check_reset_values(input string when);
        check_known(when);
        check(coarse == 4'd8 && kp == 5'd0 && fine == thermometer(32) && frac == 8'd0
              && !load && !sdm_rst_b, $sformatf("reset values %s", when));
    endtask

    initial begin
        // Power-up with every other input unknown
        rst_n = 1'bx;
        inputs_unknown();
        #0.5 rst_n = 1'b0;
        #0.1 check_reset_values("at assertion, before any fb edge");
        repeat (6) begin
            next_edge(was_loop_edge);
            check_reset_values("during reset");
            @(negedge fb);
            #0.1 check_reset_values("during reset");
        end

        // Release and run with known inputs
        inputs_known();
        @(negedge fb);
        rst_n = 1'b1;
        repeat (2000) begin
            drive(1'(draw(2)), was_loop_edge);
            check_known("after release");
            if (draw(200) == 0) manual = ~manual;
            if (draw(300) == 0) ovr_frac_hold = ~ovr_frac_hold;
        end
        check(sdm_rst_b, "modulator running");

        // Asynchronous assertion between edges
        @(posedge fb);
        #0.9 rst_n = 1'b0;
        inputs_unknown();
        #0.1 check_reset_values("after asynchronous assertion");
        repeat (4) begin
            next_edge(was_loop_edge);
            check_reset_values("during second reset");
        end

        // Second release
        inputs_known();
        #0.3 rst_n = 1'b1;
        repeat (200) begin
            drive(1'(draw(2)), was_loop_edge);
            check_known("after second release");
        end

        finish_bench();
    end

endmodule
