// ==============================================================================
// tb_logic_error.sv  Failed band search, dead loop clock and stuck exchanges
// ==============================================================================

`timescale 1ns / 1fs

module tb_logic_error;

    `include "logic_bench.svh"

    bit          reached;
    logic [15:0] word;
    real         timeouts [$];

    always @(posedge ref_clk) if (dut.loop_timeout && dut.ref_edge) timeouts.push_back($realtime);

    task automatic expect_error(input string name, input bit dead);
        check(state() == STATE_ERROR, $sformatf("%s: error state (%0d)", name, state()));
        check(dut.band_error, $sformatf("%s: band_error", name));
        check(dut.loop_clock_dead == dead, $sformatf("%s: loop_clock_dead %0d", name, dut.loop_clock_dead));
        #100 check(alert && !locked, $sformatf("%s: alert and not locked", name));
        check(!loop_closed, $sformatf("%s: loop never closed", name));
        apb_read(STATUS, word);
        check(word[2:0] == STATE_ERROR && word[6] && word[7] == dead && !word[3],
              $sformatf("%s: STATUS %h", name, word));
    endtask

    task automatic disable_and_restart();
        apb_write(CTRL, 16'h0002);
        #200 check(state() == STATE_IDLE && !dut.band_error && !bias_en, "disable returns to idle");
        apb_write(CTRL, 16'h0003);
    endtask

    initial begin
        // No band reaches 8.0 GHz (band 15 at 7.565 GHz)
        band_zero_hz = 6.800e9;
        reset_logic();
        loop_closed = 1'b0;
        wait_state(STATE_ERROR, 14.0, reached);
        check(reached, "slow DCO: search ends");
        check(windows.size() == 4 && window_bands[3] == 4'd15,
              $sformatf("slow DCO: four windows up to band 15 (%s)", window_list()));
        expect_error("slow DCO", 1'b0);
        #20000 check(state() == STATE_ERROR && !loop_closed, "slow DCO: stays in error");
        disable_and_restart();

        // Every band above 8.0 GHz (band 0 at 8.3 GHz)
        band_zero_hz = 8.300e9;
        clear_record();
        loop_closed = 1'b0;
        wait_state(STATE_ERROR, 14.0, reached);
        check(reached, "fast DCO: search ends");
        check(windows.size() == 5 && window_bands[4] == 4'd0,
              $sformatf("fast DCO: fifth window on band 0 (%s)", window_list()));
        expect_error("fast DCO", 1'b0);
        disable_and_restart();

        // Divided clock dead from reset
        band_zero_hz = 8.000e9 - 7.5 * band_step_hz;
        fb_running   = 1'b0;
        timeouts.delete();
        loop_closed = 1'b0;
        reset_logic();
        wait_state(STATE_ERROR, 3.0, reached);
        check(reached, "dead loop clock: error within 3 us");
        expect_error("dead loop clock", 1'b1);
        #10000;
        check(timeouts.size() >= 2, $sformatf("dead loop clock: exchanges time out (%0d)", timeouts.size()));
        if (timeouts.size() >= 2)
            check(timeouts[1] - timeouts[0] > 4096.0 && timeouts[1] - timeouts[0] < 4160.0,
                  $sformatf("timeout after 1024 reference cycles (%0.1f ns apart)",
                            timeouts[1] - timeouts[0]));

        // Divided clock stops inside a search window
        fb_running = 1'b1;
        disable_and_restart();
        clear_record();
        loop_closed = 1'b0;
        wait (dut.sequencer.search_step == 3'd2 && dut.sequencer.gate);
        #300 fb_running = 1'b0;
        wait_state(STATE_ERROR, 1.0, reached);
        check(reached, "clock stopped in a window: error within 1 us");
        expect_error("clock stopped in a window", 1'b1);

        // Divided clock stops in lock
        fb_running = 1'b1;
        disable_and_restart();
        wait_locked(30000.0);
        check(locked, "locked before the clock stops");
        fb_running = 1'b0;
        wait_state(STATE_ERROR, 1.0, reached);
        check(reached && dut.loop_clock_dead && !dut.band_error,
              "clock stopped in lock: error with loop_clock_dead only");
        #100 check(alert && !locked, "clock stopped in lock: alert, not locked");

        // Reference stopped: the register exchange is stuck, APB still answers
        fb_running = 1'b1;
        disable_and_restart();
        wait_state(STATE_SEARCH, 3.0, reached);
        #200 ref_running = 1'b0;
        #5000;
        apb_read(STATUS, word);
        check(word[2:0] == STATE_SEARCH, $sformatf("stuck exchange: STATUS answers with the last copy (%h)", word));
        apb_read(CTRL, word);
        check(word == 16'h0003, $sformatf("stuck exchange: CTRL answers (%h)", word));
        apb_write(CTRL, 16'h0002);
        apb_read(CTRL, word);
        check(word == 16'h0002, "stuck exchange: write takes effect in the register block");
        check(state() == STATE_SEARCH, "stuck exchange: sequencer still where it stopped");
        ref_running = 1'b1;
        #2000 check(state() == STATE_IDLE, "write reaches the sequencer when the reference returns");

        finish_bench();
    end

endmodule
