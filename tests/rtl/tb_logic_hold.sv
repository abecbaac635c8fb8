// ==============================================================================
// tb_logic_hold.sv  Reference dropouts in a search window and in lock
// ==============================================================================

`timescale 1ns / 1fs

module tb_logic_hold;

    `include "logic_bench.svh"

    bit          reached;
    bit          frozen;
    bit          lost_in_dropout;
    logic [15:0] word;
    logic [3:0]  held_coarse;
    logic [3:0]  kept_before;
    logic [63:0] held_fine;
    logic [7:0]  held_frac;
    logic [4:0]  held_kp;
    real         stopped_at;
    real         returned_at;
    real         held_at;
    real         relocked_at;
    real         fb_rise_at;
    real         hold_rise_at;
    real         locked_fall_at;
    int          locked_off_edge = 0;

    // Locked pin moves only at an fb edge or at its clear
    always @(posedge fb) fb_rise_at = $realtime;
    always @(posedge dut.loop_hold) hold_rise_at = $realtime;
    always @(locked) begin
        if (!locked) locked_fall_at = $realtime;
        if ($realtime != fb_rise_at && !(!locked && !dut.locked_ref)) locked_off_edge++;
    end

    // Stops the reference for a while and checks that every code stands still
    task automatic dropout(input real length, output bit codes_frozen);
        held_coarse  = coarse;
        stopped_at   = $realtime;
        ref_running  = 1'b0;
        codes_frozen = 1'b1;
        wait_hold(1'b1, 500.0);
        held_at     = $realtime;
        held_fine   = fine;
        held_frac   = frac;
        held_kp     = kp;
        while ($realtime < stopped_at + length) begin
            #20;
            if (coarse != held_coarse || fine != held_fine || frac != held_frac || kp != held_kp)
                codes_frozen = 1'b0;
            if (dut.loop_lost) lost_in_dropout = 1'b1;
        end
        ref_running = 1'b1;
        returned_at = $realtime;
    endtask

    initial begin
        band_zero_hz = 8.000e9 - 7.5 * band_step_hz + 0.5e6;

        // Dropout of 600 ns in the middle of the first window, on band 8,
        // whose count only just reaches the target
        reset_logic();
        clear_record();
        wait (dut.gate === 1'b1);
        #500 dropout(600.0, frozen);
        check(held_at - stopped_at < 100.0,
              $sformatf("search: hold within 8 loop cycles (%0.1f ns)", held_at - stopped_at));
        check(frozen, "search: codes frozen in hold");
        wait_hold(1'b0, 1000.0);
        check(!dut.loop_hold && $realtime - returned_at > 64.0 && $realtime - returned_at < 300.0,
              $sformatf("search: hold released %0.1f ns after the return", $realtime - returned_at));
        wait_state(STATE_ACQUIRE, 12.0, reached);
        check(reached && !dut.band_error, "search: completes without band_error");
        check(windows.size() == 5, $sformatf("search: five windows (%s)", window_list()));
        if (windows.size() == 5)
            check(window_bands[1] == window_bands[0] && windows[1] == 2048.0,
                  $sformatf("search: interrupted window repeated in full (%s)", window_list()));
        // Bands 7 and 8 lie 25 and 26 MHz from the target, so either count may read nearer
        check(coarse == 4'd7 || coarse == 4'd8, $sformatf("search: band 7 or 8 kept (%0d)", coarse));
        wait_locked(30000.0);
        check(locked, "search: locks after the dropout");

        // Dropout of 1 us in lock
        #2000;
        lost_in_dropout = 1'b0;
        dropout(1000.0, frozen);
        check(!lost_in_dropout, "lock: no slip judged while the reference is away");
        check(held_at - stopped_at < 100.0,
              $sformatf("lock: hold within 8 loop cycles (%0.1f ns)", held_at - stopped_at));
        check(frozen, "lock: coarse, fine, frac and kp frozen in hold");
        check(!locked || $realtime < stopped_at + 100.0, "lock: locked drops in hold");
        check(locked_fall_at >= hold_rise_at && locked_fall_at - hold_rise_at < 5.0,
              $sformatf("lock: locked falls at the fb edge after hold (%0.2f ns)", locked_fall_at - hold_rise_at));
        wait_hold(1'b0, 1000.0);
        check(!dut.loop_hold, "lock: hold released after the return");
        #200 check(state() == STATE_ACQUIRE, $sformatf("lock: acquisition restarts (%0d)", state()));
        // Within 200 ns the fine word carries the two-unit term of both
        // decisions and at most one carry of the integral word (50 decisions
        // at ki 2^-6 move it 0.78 of a unit).
        check(coarse == held_coarse && $countones(fine) >= $countones(held_fine) - 5
              && $countones(fine) <= $countones(held_fine) + 5,
              $sformatf("lock: acquisition from the held codes (%0d from %0d)", $countones(fine), $countones(held_fine)));
        wait_locked(20000.0);
        relocked_at = $realtime;
        check(locked, "lock: relocks");
        $display("relock %0.2f us after the reference returned", (relocked_at - returned_at) / 1000.0);
        apb_read(STATUS, word);
        check(!word[4] && !alert, $sformatf("lock: no loss of lock from the dropout (STATUS %h)", word));

        // STATUS shows hold while the reference is away
        #1000;
        fork
            dropout(1000.0, frozen);
            begin
                #500 apb_read(STATUS, word);
                check(word[5], $sformatf("STATUS hold during the dropout (%h)", word));
            end
        join
        wait_locked(20000.0);

        // Without hold the same dropout is a loss of lock
        apb_write(CTRL, 16'h0001);
        #3000;
        dropout(1000.0, frozen);
        check(!dut.loop_hold, "hold disabled: no hold");
        #500 check(state() == STATE_ACQUIRE, $sformatf("hold disabled: back to acquisition (%0d)", state()));
        #200 apb_read(STATUS, word);
        check(word[4] && alert, $sformatf("hold disabled: lol and alert (STATUS %h)", word));
        wait_locked(20000.0);
        check(locked, "hold disabled: relocks");
        apb_read(STATUS, word);
        check(word[4], "lol is sticky after relock");
        apb_write(STATUS, 16'h0010);
        #300 apb_read(STATUS, word);
        check(!word[4], $sformatf("lol cleared by writing one (STATUS %h)", word));
        #100 check(!alert, "alert clears with lol");
        check(locked_off_edge == 0, $sformatf("locked moved away from an fb edge %0d times", locked_off_edge));

        // Dropout after the last window, so only the judgement and the preset repeat
        reset_logic();
        clear_record();
        wait (dut.sequencer.search_step == 3'd7);
        #1 kept_before = dut.sequencer.kept_code;
        dropout(600.0, frozen);
        wait_state(STATE_ACQUIRE, 4.0, reached);
        check(reached && !dut.band_error, "after the windows: acquisition without band_error");
        check(windows.size() == 4, $sformatf("after the windows: no window repeated (%s)", window_list()));
        check(coarse == kept_before, $sformatf("after the windows: band %0d kept (%0d)", kept_before, coarse));

        finish_bench();
    end

endmodule
