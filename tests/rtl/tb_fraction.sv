// ==============================================================================
// tb_fraction.sv  Modulator fraction with and without dither
// ==============================================================================

`timescale 1ns / 1ps

module tb_fraction;

    `include "loop_bench.svh"

    // ------------------------------------------------------------------------
    // Stand-alone feed with a forced dither word
    // ------------------------------------------------------------------------

    logic [15:0] feed_fraction = 16'd0;
    logic [7:0]  feed_dither   = 8'd0;
    logic [7:0]  feed_frac;

    jasil_fraction_feed feed (
        .fb        (fb),
        .rst_n     (rst_n),
        .loop_edge (1'b1),
        .fraction  (feed_fraction),
        .dither    (feed_dither),
        .frac      (feed_frac)
    );

    task automatic feed_check(input logic [15:0] fraction, input logic [7:0] dither,
                              input logic [7:0] expected);
        @(negedge fb);
        feed_fraction = fraction;
        feed_dither   = dither;
        @(posedge fb);
        #0.1;
        check(feed_frac == expected,
              $sformatf("fraction %h dither %h gives %h, expected %h",
                        fraction, dither, feed_frac, expected));
    endtask

    // ------------------------------------------------------------------------
    // Loop-level checks
    // ------------------------------------------------------------------------

    bit          was_loop_edge;
    bit          watching = 1'b0;
    int          frac_changes = 0;
    int          total;
    logic [15:0] lfsr;
    logic [15:0] near_top   [3] = '{16'hFF00, 16'hFFC0, 16'hFFFF};
    logic [15:0] mean_cases [3] = '{16'h1234, 16'h80C0, 16'hF000};
    real         mean;

    always @(frac) if (watching) frac_changes++;

    // Runs loop cycles in OVERRIDE with the given fraction and checks frac
    // against the dither model at every loop-clock edge.
    task automatic run_fraction(input logic [15:0] value, input int cycles, output int sum);
        sum = 0;
        repeat (cycles) begin
            ovr_frac = value;
            next_loop_edge();
            check(frac == dithered_top(value, lfsr[7:0]),
                  $sformatf("frac %0d for fraction %h dither %h", frac, value, lfsr[7:0]));
            lfsr = lfsr_advance(lfsr);
            check(dut.dither_lfsr.state == lfsr, "dither register follows the model");
            sum += int'(frac);
        end
    endtask

    initial begin
        // Without dither
        repeat (2) @(posedge fb);
        #0.5 rst_n = 1'b1;
        for (int top = 0; top < 256; top++) begin
            feed_check({8'(top), 8'(draw(256))}, 8'd0, 8'(top));
        end
        feed_check(16'h0000, 8'hFF, 8'h00);
        feed_check(16'h0001, 8'hFF, 8'h01);
        feed_check(16'h12FF, 8'h01, 8'h13);
        feed_check(16'hFEFF, 8'h01, 8'hFF);
        feed_check(16'hFF00, 8'hFF, 8'hFF);
        feed_check(16'hFF01, 8'hFF, 8'hFF);
        feed_check(16'hFFFF, 8'hFF, 8'hFF);
        rst_n = 1'b0;

        // With dither, bit-true against the model
        manual   = 1'b1;
        ovr_fine = 6'd20;
        reset_loop();
        lfsr = lfsr_advance(DITHER_SEED);
        check(dut.dither_lfsr.state == lfsr, "dither register advanced once at the first loop edge");
        repeat (1000) run_fraction(16'(draw(65536)), 1, total);

        // Zero fraction keeps the modulator input at zero
        run_fraction(16'h0000, 1, total);
        watching = 1'b1;
        run_fraction(16'h0000, 500, total);
        check(total == 0, "zero fraction gives zero");
        manual        = 1'b0;
        ovr_frac_hold = 1'b1;
        run_fraction(16'h0000, 500, total);
        check(total == 0, "zero fraction held gives zero");
        check(frac_changes == 0, $sformatf("frac toggled %0d times at zero", frac_changes));
        watching      = 1'b0;
        ovr_frac_hold = 1'b0;
        manual        = 1'b1;

        // Near the top the sum clamps at 255
        foreach (near_top[i]) begin
            run_fraction(near_top[i], 300, total);
            check(total == 255 * 300, $sformatf("fraction %h stays at 255", near_top[i]));
        end

        // Dither is unbiased
        foreach (mean_cases[i]) begin
            run_fraction(mean_cases[i], 4096, total);
            mean = real'(total) / 4096.0;
            check(mean > real'(mean_cases[i]) / 256.0 - 0.05 && mean < real'(mean_cases[i]) / 256.0 + 0.05,
                  $sformatf("mean frac %0.4f for fraction %h", mean, mean_cases[i]));
        end

        finish_bench();
    end

endmodule
