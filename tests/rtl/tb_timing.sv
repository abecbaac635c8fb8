// ==============================================================================
// tb_timing.sv  Load strobe, modulator reset and update edges
// ==============================================================================

`timescale 1ns / 1ps

module tb_timing;

    `include "loop_bench.svh"

    bit      running = 1'b0;
    bit      load_seen_low = 1'b0;
    int      loads = 0;
    realtime release_time;
    realtime loop_time = -1.0;
    realtime midway_time = -1.0;
    realtime fb_rises [$];

    // Edge bookkeeping
    always @(posedge fb) begin
        fb_rises.push_back($realtime);
        if (dut.rst_loop_n) begin
            if (dut.timing.loop_edge) loop_time = $realtime;
            else                      midway_time = $realtime;
        end
    end

    // sdm1 takes frac at the first 500 MHz edge that sees load high after
    // seeing it low. Here both fb edges stand for the 500 MHz edges.
    always @(fb) begin
        if (running) begin
            if (load && load_seen_low) begin
                loads++;
                check(fb && $realtime == midway_time, "modulator load lands on the midway edge");
                check(sdm_rst_b, "modulator out of reset before its load");
            end
            load_seen_low = !load;
        end
    end

    always @(posedge load) begin
        if (running)
            check($realtime == loop_time + FB_PERIOD / 2,
                  $sformatf("load rose %0.3f ns after the loop-clock edge", $realtime - loop_time));
    end

    always @(negedge load) begin
        if (running)
            check($realtime == midway_time + FB_PERIOD / 2,
                  $sformatf("load fell %0.3f ns after the midway edge", $realtime - midway_time));
    end

    always @(frac or kp or coarse) begin
        if (running)
            check($realtime == loop_time, "frac, kp and coarse change on loop-clock edges");
    end

    initial begin
        // Release between edges: two edges for the synchroniser, then the
        // first loop-clock edge releases the modulator.
        repeat (3) @(posedge fb);
        #1.3 rst_n = 1'b1;
        release_time = $realtime;
        running = 1'b1;
        fb_rises.delete();
        check(!sdm_rst_b && !load, "modulator held until the loop starts");
        @(posedge sdm_rst_b);
        check(fb_rises.size() == 3 && $realtime == fb_rises[2],
              $sformatf("modulator released at fb rise %0d", fb_rises.size()));
        check($realtime == loop_time, "modulator released on a loop-clock edge");

        // Run with moving codes
        manual        = 1'b0;
        gear_ki_shift = 4'd3;
        gear_kp       = 5'd3;
        repeat (400) begin
            bit was_loop_edge;
            drive(1'(draw(100) < 70), was_loop_edge);
            if (draw(50) == 0) gear_kp = 5'(draw(32));
        end
        check(loads == 200, $sformatf("%0d modulator loads in 200 loop cycles", loads));

        // Asynchronous assertion
        @(negedge fb);
        #0.7 rst_n = 1'b0;
        running = 1'b0;
        #0.01;
        check(!load && !sdm_rst_b, "load and modulator reset asserted at once");

        finish_bench();
    end

endmodule
