// ==============================================================================
// tb_logic_start.sv  Cold start to lock with the target between two bands
// ==============================================================================

`timescale 1ns / 1fs

module tb_logic_start;

    `include "logic_bench.svh"

    bit          reached;
    real         locked_at;
    real         released_at;
    logic [15:0] word;

    // Runs one cold start and checks the sequence; the nearer band is given
    task automatic cold_start(input logic [3:0] nearer, input string name);
        reset_logic();
        released_at = $realtime;
        clear_record();
        closed_before_middle = 1'b1;
        fine_held_in_search  = 1'b1;

        wait_state(STATE_ACQUIRE, 12.0, reached);
        check(reached, $sformatf("%s: acquisition reached", name));
        check(coarse == nearer, $sformatf("%s: nearer band %0d kept (%0d)", name, nearer, coarse));
        #100 check(kp == 5'd31, $sformatf("%s: acquisition kp 31 (%0d)", name, kp));

        wait_state(STATE_MIDDLE, 10.0, reached);
        check(reached, $sformatf("%s: middle gear reached", name));
        #100 check(kp == 5'd8, $sformatf("%s: middle kp 8 (%0d)", name, kp));

        wait_state(STATE_FINAL, 10.0, reached);
        check(reached, $sformatf("%s: final gear reached", name));
        #100 check(kp == 5'd3, $sformatf("%s: final kp 3 (%0d)", name, kp));
        check(!locked, $sformatf("%s: lock blanked after the shift", name));
        #800 check(!locked, $sformatf("%s: lock still blanked 0.9 us after the shift", name));

        wait_locked(6000.0);
        locked_at = $realtime - released_at;
        $display("%s: locked %0.2f us after reset release, band %0d, fine %0d", name,
                 locked_at / 1000.0, coarse, ones(fine));
        check(locked, $sformatf("%s: locked", name));
        check(locked_at < 20000.0, $sformatf("%s: lock within 20 us (%0.2f us)", name, locked_at / 1000.0));
        check($realtime - entered[STATE_FINAL] > 2000.0,
              $sformatf("%s: lock needs blanking and a 128-cycle window", name));

        // Sequence and windows
        check(states.size() == 5 && states[0] == STATE_BIAS && states[1] == STATE_SEARCH
              && states[2] == STATE_ACQUIRE && states[3] == STATE_MIDDLE
              && states[4] == STATE_FINAL, $sformatf("%s: state order %s", name, state_list()));
        check(entered[STATE_SEARCH] - entered[STATE_BIAS] >= 1000.0,
              $sformatf("%s: 1 us of bias settling", name));
        check(windows.size() == 4, $sformatf("%s: four search windows (%0d)", name, windows.size()));
        if (windows.size() == 4) begin
            check(windows[0] == 2048.0 && windows[1] == 2048.0 && windows[2] == 2048.0
                  && windows[3] == 2048.0,
                  $sformatf("%s: windows of 512 reference cycles (%s)", name, window_list()));
            check(window_bands[0] == 4'd8, $sformatf("%s: first window on band 8", name));
            check(coarse == window_bands[3] || coarse == window_bands[3] + 4'd1
                  || coarse == window_bands[3] - 4'd1,
                  $sformatf("%s: kept band beside the last trial (%s)", name, window_list()));
        end
        check(fine_held_in_search, $sformatf("%s: fine word 32 in every search window", name));
        check(closed_before_middle, $sformatf("%s: acquisition term removed before the middle gear", name));

        // Registers
        #500 apb_read(STATUS, word);
        check(word[2:0] == STATE_FINAL && word[3] && word[9:4] == 6'd0,
              $sformatf("%s: STATUS %h", name, word));
        apb_read(CODES, word);
        check(word[3:0] == coarse && int'(word[9:4]) == ones(fine), $sformatf("%s: CODES %h", name, word));
        check(!alert, $sformatf("%s: no alert", name));
    endtask

    initial begin
        // Bands 7 and 8 at 25.0 MHz below and 26.0 MHz above 8.0 GHz
        band_zero_hz = 8.000e9 - 7.5 * band_step_hz + 0.5e6;
        cold_start(4'd7, "lower band nearer");

        // Reference step at the start of a loss-of-lock window. The plant
        // here needs 8 ps to fill one window from one side, as 5 ps does on
        // the chip, and lock must be kept.
        while (dut.loop_control.loss_detector.cycle != 8'd1) @(posedge fb);
        ref_step_ns = 0.008;
        repeat (400) begin
            #10;
            if (!locked || dut.loop_lost) break;
        end
        check(locked && !dut.loop_lost && state() == STATE_FINAL,
              "reference step: lock kept for 4 us");
        apb_read(STATUS, word);
        check(!word[4], $sformatf("reference step: no lol (STATUS %h)", word));

        // Bands 7 and 8 at 41 MHz below and 10 MHz above, so four steps alone
        // would keep band 7. The register block's clock is stopped until lock.
        band_zero_hz = 8.000e9 - 8.0 * band_step_hz + 10.0e6;
        pclk_running = 1'b0;
        fork
            begin
                wait (dut.sequencer.state == STATE_FINAL);
                while (locked !== 1'b1) #8;
                pclk_running = 1'b1;
            end
        join_none
        cold_start(4'd8, "upper band nearer, pclk stopped");

        finish_bench();
    end

endmodule
