// ==============================================================================
// tb_lock_detector.sv  Lock window, early share and fine-word spread
// ==============================================================================

`timescale 1ns / 1ps

module tb_lock_detector;

    `include "unit_bench.svh"

    logic       active     = 1'b0;
    logic [1:0] decisions  = 2'b10;
    logic [5:0] fine_count = 6'd30;
    logic [1:0] lock_scale = 2'd0;
    logic       locked;

    int edges;

    jasil_lock_detector dut (.*);

    // Loop edges until locked, with a fixed number of early decisions per
    // 256 spread evenly, and the fine count moved by wander at cycle 60
    task automatic run(input int early, input int wander, input int limit, output int taken);
        taken = 0;
        while (!locked && taken < limit) begin
            int done_early;
            done_early = (2 * (taken % 128) * early) / 256;
            decisions  = ((2 * (taken % 128) + 2) * early / 256 - done_early == 2) ? 2'b00
                       : ((2 * (taken % 128) + 2) * early / 256 - done_early == 1) ? 2'b01
                       : 2'b11;
            fine_count = (taken % 128 >= 60 && taken % 128 < 70) ? 6'(30 + wander) : 6'd30;
            next_loop_edge();
            taken++;
        end
    endtask

    task automatic start_active();
        active = 1'b0;
        next_loop_edge();
        next_loop_edge();
        active = 1'b1;
    endtask

    initial begin
        release_reset();

        start_active();
        run(128, 0, 1000, edges);
        check(locked && edges == 128, $sformatf("50 %% locks at the 128th loop edge (%0d)", edges));
        active = 1'b0;
        next_loop_edge();
        check(!locked, "inactive detector clears lock");

        start_active();
        run(103, 0, 1000, edges);
        check(locked && edges == 128, "103 of 256 (40.2 %) locks");
        start_active();
        run(153, 0, 1000, edges);
        check(locked && edges == 128, "153 of 256 (59.8 %) locks");
        start_active();
        run(102, 0, 1000, edges);
        check(!locked, "102 of 256 (39.8 %) never locks");
        start_active();
        run(154, 0, 1000, edges);
        check(!locked, "154 of 256 (60.2 %) never locks");

        // Fine word spread
        start_active();
        run(128, 2, 1000, edges);
        check(locked && edges == 128, "fine word two units away locks");
        start_active();
        run(128, -2, 1000, edges);
        check(locked && edges == 128, "fine word two units below locks");
        start_active();
        run(128, 3, 1000, edges);
        check(!locked, "fine word three units away never locks");
        start_active();
        run(128, -3, 1000, edges);
        check(!locked, "fine word three units below never locks");

        // Transient at the start of the first window
        start_active();
        edges = 0;
        while (!locked && edges < 1000) begin
            decisions  = (edges < 48) ? 2'b11 : 2'b01;
            fine_count = 6'd30;
            next_loop_edge();
            edges++;
        end
        check(locked && edges == 192, $sformatf("staggered window locks 64 edges after the first (%0d)", edges));

        // Longer window
        lock_scale = 2'd1;
        start_active();
        run(128, 0, 1000, edges);
        check(locked && edges == 256, $sformatf("lock scale 1 locks at 256 loop edges (%0d)", edges));

        finish_bench();
    end

endmodule
