// ==============================================================================
// tb_logic_reset.sv  Known outputs of jasil_logic through reset and start
// ==============================================================================

`timescale 1ns / 1fs

module tb_logic_reset;

    `include "logic_bench.svh"

    task automatic check_known(input string when);
        // One output at a time, because Icarus 13 reports a false unknown
        // from $isunknown on vectors wider than 64 bits.
        check(!$isunknown(prdata),    $sformatf("prdata %b %s", prdata, when));
        check(!$isunknown(pready),    $sformatf("pready %b %s", pready, when));
        check(!$isunknown(locked),    $sformatf("locked %b %s", locked, when));
        check(!$isunknown(alert),     $sformatf("alert %b %s", alert, when));
        check(!$isunknown(bias_en),   $sformatf("bias_en %b %s", bias_en, when));
        check(!$isunknown(coarse),    $sformatf("coarse %b %s", coarse, when));
        check(!$isunknown(kp),        $sformatf("kp %b %s", kp, when));
        check(!$isunknown(fine),      $sformatf("fine %h %s", fine, when));
        check(!$isunknown(frac),      $sformatf("frac %b %s", frac, when));
        check(!$isunknown(load),      $sformatf("load %b %s", load, when));
        check(!$isunknown(sdm_rst_b), $sformatf("sdm_rst_b %b %s", sdm_rst_b, when));
    endtask

    task automatic check_reset_values(input string when);
        check_known(when);
        check(coarse == 4'd8 && kp == 5'd0 && fine == 64'h0000_0000_FFFF_FFFF && frac == 8'd0
              && !load && !sdm_rst_b && !bias_en && !locked && !alert && pready,
              $sformatf("reset values %s", when));
    endtask

    int seed = 515;

    // The monitors' phase copy must mark the core's own loop-clock edges
    always @(posedge fb) begin
        if (dut.loop_control.loop.rst_loop_n === 1'b1)
            check(dut.loop_control.loop_edge === dut.loop_control.loop.loop_edge,
                  "phase copy on the core's loop-clock edges");
    end

    initial begin
        // Power-up with the reference, divided clock and APB data unknown
        fb_running = 1'b0;
        rst_n      = 1'bx;
        psel       = 1'b0;
        penable    = 1'b0;
        pwdata     = 'x;
        #0.5 rst_n = 1'b0;
        #0.1 check_reset_values("at assertion, before any clock edge");
        fb_running = 1'b1;
        repeat (200) begin
            #3.3 check_reset_values("during reset with clocks running");
        end

        // Release and run to lock
        rst_n = 1'b1;
        repeat (6000) begin
            #3.7 check_known("after release");
            if ($unsigned($random(seed)) % 50 == 0) paddr = 4'($random(seed));
        end
        check(sdm_rst_b && bias_en, "modulator and bias running");

        // Asynchronous assertion between edges
        #1.3 rst_n = 1'b0;
        #0.1 check_reset_values("after asynchronous assertion");
        paddr = 4'd0;
        repeat (50) begin
            #3.3 check_reset_values("during second reset");
        end
        rst_n = 1'b1;
        repeat (500) begin
            #3.7 check_known("after second release");
        end

        finish_bench();
    end

endmodule
