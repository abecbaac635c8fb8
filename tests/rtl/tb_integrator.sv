// ==============================================================================
// tb_integrator.sv  Accumulator steps, gears and saturation
// ==============================================================================

`timescale 1ns / 1ps

module tb_integrator;

    localparam logic [21:0] WORD_MAX = '1;

    logic        fb          = 1'b0;
    logic        rst_n       = 1'b0;
    logic        loop_edge   = 1'b1;
    logic [1:0]  decisions   = 2'b10;
    logic [3:0]  ki_shift    = 4'd14;
    logic        preset      = 1'b0;
    logic [21:0] preset_word = '0;
    logic        hold        = 1'b0;
    logic [5:0]  fine_count;
    logic [7:0]  fraction_top;

    int checks = 0;
    int errors = 0;

    jasil_integrator dut (.*);

    always #2 fb = ~fb;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %0.1f ns  %s", $realtime, what);
        end
    endtask

    // One fb edge with the given pair, returning after the update
    task automatic clock(input logic [1:0] pair);
        @(negedge fb);
        decisions = pair;
        @(posedge fb);
        #0.1;
    endtask

    task automatic load_word(input logic [21:0] value);
        @(negedge fb);
        preset      = 1'b1;
        preset_word = value;
        @(posedge fb);
        #0.1 preset = 1'b0;
        check(dut.word == value, $sformatf("preset to %h", value));
    endtask

    int          step;
    logic [21:0] start;
    logic [21:0] expected;

    initial begin
        repeat (2) @(posedge fb);
        #0.5 rst_n = 1'b1;
        check(dut.word == {6'd32, 16'd0}, "reset word is 32.0");

        // Step size and sign for every ki_shift
        for (int shift = 0; shift < 16; shift++) begin
            ki_shift = 4'(shift);
            step     = 2 ** (17 - shift);
            start    = {6'd20, 16'h3000};
            load_word(start);

            clock(2'b11);
            check(dut.word == start + 22'(step),
                  $sformatf("ki_shift %0d two late decisions add %0d", shift, step));
            clock(2'b00);
            check(dut.word == start, $sformatf("ki_shift %0d two early decisions", shift));
            clock(2'b00);
            check(dut.word == start - 22'(step),
                  $sformatf("ki_shift %0d two early decisions subtract %0d", shift, step));
            clock(2'b01);
            check(dut.word == start - 22'(step), $sformatf("ki_shift %0d pair 01 cancels", shift));
            clock(2'b10);
            check(dut.word == start - 22'(step), $sformatf("ki_shift %0d pair 10 cancels", shift));
        end

        // Final, middle and acquisition gears in LSB of the fraction
        ki_shift = 4'd14;
        load_word({6'd32, 16'd0});
        clock(2'b11);
        check(dut.word == {6'd32, 16'd8}, "final gear moves 4 LSB per decision");
        ki_shift = 4'd10;
        load_word({6'd32, 16'd0});
        clock(2'b11);
        check(dut.word == {6'd32, 16'd128}, "middle gear moves 64 LSB per decision");
        ki_shift = 4'd6;
        load_word({6'd32, 16'd0});
        clock(2'b11);
        check(dut.word == {6'd32, 16'd2048}, "acquisition gear moves 1024 LSB per decision");

        // Saturation at the top rail
        for (int shift = 0; shift < 16; shift++) begin
            ki_shift = 4'(shift);
            step     = 2 ** (17 - shift);
            start    = WORD_MAX - 22'(step) - 22'(step / 2);
            load_word(start);
            clock(2'b11);
            check(dut.word == start + 22'(step), $sformatf("ki_shift %0d below top rail", shift));
            clock(2'b11);
            check(dut.word == WORD_MAX, $sformatf("ki_shift %0d clamps at the top rail", shift));
            repeat (3) begin
                clock(2'b11);
                check(dut.word == WORD_MAX, $sformatf("ki_shift %0d stays at the top rail", shift));
            end
            clock(2'b10);
            check(dut.word == WORD_MAX, $sformatf("ki_shift %0d mixed pair at the top rail", shift));
            clock(2'b00);
            check(dut.word == WORD_MAX - 22'(step), $sformatf("ki_shift %0d leaves the top rail", shift));
        end

        // Saturation at the bottom rail
        for (int shift = 0; shift < 16; shift++) begin
            ki_shift = 4'(shift);
            step     = 2 ** (17 - shift);
            start    = 22'(step) + 22'(step / 2);
            load_word(start);
            clock(2'b00);
            check(dut.word == start - 22'(step), $sformatf("ki_shift %0d above bottom rail", shift));
            clock(2'b00);
            check(dut.word == '0, $sformatf("ki_shift %0d clamps at the bottom rail", shift));
            repeat (3) begin
                clock(2'b00);
                check(dut.word == '0, $sformatf("ki_shift %0d stays at the bottom rail", shift));
            end
            clock(2'b11);
            check(dut.word == 22'(step), $sformatf("ki_shift %0d leaves the bottom rail", shift));
        end

        // Exactly at the rails
        ki_shift = 4'd14;
        load_word(WORD_MAX - 22'd8);
        clock(2'b11);
        check(dut.word == WORD_MAX, "reaches the top rail exactly");
        load_word(22'd8);
        clock(2'b00);
        check(dut.word == '0, "reaches the bottom rail exactly");

        // Hold, preset priority and enable
        load_word({6'd40, 16'h1234});
        hold = 1'b1;
        repeat (4) clock(2'b11);
        check(dut.word == {6'd40, 16'h1234}, "hold freezes the word");
        @(negedge fb);
        preset      = 1'b1;
        preset_word = {6'd10, 16'h00FF};
        @(posedge fb);
        #0.1;
        check(dut.word == {6'd10, 16'h00FF}, "preset wins over hold");
        preset = 1'b0;
        hold   = 1'b0;
        @(negedge fb);
        loop_edge = 1'b0;
        repeat (4) clock(2'b11);
        check(dut.word == {6'd10, 16'h00FF}, "no update off the loop-clock edge");
        check(fraction_top == 8'h00, "fraction_top follows the word off the loop edge");
        @(negedge fb);
        loop_edge = 1'b1;
        decisions = 2'b11;
        #0.1;
        check(fraction_top == 8'h01, "fraction_top is the value taken at the edge");
        check(fine_count == 6'd10, "fine_count is the integer part");

        $display("RESULT checks=%0d errors=%0d", checks, errors);
        $finish;
    end

endmodule
