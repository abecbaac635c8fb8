// ==============================================================================
// tb_fraction.sv  Modulator fraction register
// ==============================================================================

`timescale 1ns / 1ps

module tb_fraction;

    `include "loop_bench.svh"

    // ------------------------------------------------------------------------
    // Stand-alone feed
    // ------------------------------------------------------------------------

    logic [7:0]  feed_fraction = 8'd0;
    logic        feed_edge     = 1'b1;
    logic [7:0]  feed_frac;

    jasil_fraction_feed feed (
        .fb        (fb),
        .rst_n     (rst_n),
        .loop_edge (feed_edge),
        .fraction  (feed_fraction),
        .frac      (feed_frac)
    );

    task automatic feed_check(input logic [7:0] fraction, input logic edge_enable,
                              input logic [7:0] expected);
        @(negedge fb);
        feed_fraction = fraction;
        feed_edge     = edge_enable;
        @(posedge fb);
        #0.1;
        check(feed_frac == expected,
              $sformatf("fraction %h with enable %b gives %h, expected %h",
                        fraction, edge_enable, feed_frac, expected));
    endtask

    // ------------------------------------------------------------------------
    // Loop-level checks
    // ------------------------------------------------------------------------

    bit          watching = 1'b0;
    int          frac_changes = 0;
    int          total;
    logic [15:0] near_top [3] = '{16'hFF00, 16'hFFC0, 16'hFFFF};

    always @(frac) if (watching) frac_changes++;

    // Runs loop cycles in OVERRIDE with the given fraction and checks that frac
    // is its top byte at every loop-clock edge.
    task automatic run_fraction(input logic [15:0] value, input int cycles, output int sum);
        sum = 0;
        repeat (cycles) begin
            ovr_frac = value;
            next_loop_edge();
            check(frac == value[15:8], $sformatf("frac %0d for fraction %h", frac, value));
            sum += int'(frac);
        end
    endtask

    initial begin
        // Every byte, held off the loop edge
        repeat (2) @(posedge fb);
        #0.5 rst_n = 1'b1;
        for (int top = 0; top < 256; top++) begin
            feed_check(8'(top), 1'b1, 8'(top));
        end
        feed_check(8'h00, 1'b0, 8'hFF);
        feed_check(8'h00, 1'b1, 8'h00);
        rst_n = 1'b0;

        // In the loop, bit-true against the word
        manual   = 1'b1;
        ovr_fine = 6'd20;
        reset_loop();
        repeat (1000) run_fraction(16'(draw(65536)), 1, total);

        // Zero fraction keeps the modulator input at zero
        run_fraction(16'h0000, 1, total);
        watching = 1'b1;
        run_fraction(16'h00FF, 500, total);
        check(total == 0, "fraction below one LSB gives zero");
        manual        = 1'b0;
        ovr_frac_hold = 1'b1;
        run_fraction(16'h0000, 500, total);
        check(total == 0, "zero fraction held gives zero");
        check(frac_changes == 0, $sformatf("frac toggled %0d times at zero", frac_changes));
        watching      = 1'b0;
        ovr_frac_hold = 1'b0;
        manual        = 1'b1;

        // Near the top frac stays at 255 and never wraps
        foreach (near_top[i]) begin
            run_fraction(near_top[i], 300, total);
            check(total == 255 * 300, $sformatf("fraction %h stays at 255", near_top[i]));
        end

        finish_bench();
    end

endmodule
