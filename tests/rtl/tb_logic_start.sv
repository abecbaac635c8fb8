// ==============================================================================
// tb_logic_start.sv  Cold start to lock with the target between two bands
// ==============================================================================

`timescale 1ns / 1fs

module tb_logic_start;

    `include "logic_bench.svh"

    bit          reached;
    real         locked_at;
    logic [15:0] word;

    initial begin
        // Bands 7 and 8 sit 25 and 26 MHz either side of 8.0 GHz
        band_zero_hz = 8.000e9 - 7.5 * band_step_hz + 0.5e6;

        reset_logic();
        wait_state(STATE_FINAL, 25.0, reached);
        check(reached, "final gear reached");
        wait (locked === 1'b1 || $realtime > 25000.0);
        locked_at = $realtime;
        $display("locked at %0.2f us, coarse %0d fine %0d", locked_at / 1000.0, coarse, ones(fine));
        check(locked, "locked");
        check(locked_at < 20000.0, $sformatf("lock within 20 us (%0.2f us)", locked_at / 1000.0));
        check(coarse == 4'd7, $sformatf("nearer band 7 kept (%0d)", coarse));
        #500 apb_read(STATUS, word);
        check(word[2:0] == STATE_FINAL && word[3], $sformatf("STATUS %h", word));
        finish_bench();
    end

endmodule
