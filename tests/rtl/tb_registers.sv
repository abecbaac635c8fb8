// ==============================================================================
// tb_registers.sv  APB3 register map, reset values and lol clear
// ==============================================================================

`timescale 1ns / 1ps

module tb_registers;

    localparam logic [3:0] CTRL       = 4'd0;
    localparam logic [3:0] STATUS     = 4'd1;
    localparam logic [3:0] CODES      = 4'd2;
    localparam logic [3:0] FRACTION   = 4'd3;
    localparam logic [3:0] GEAR_ACQ   = 4'd4;
    localparam logic [3:0] GEAR_MID   = 4'd5;
    localparam logic [3:0] GEAR_FINAL = 4'd6;
    localparam logic [3:0] SEARCH     = 4'd7;
    localparam logic [3:0] OVERRIDE   = 4'd8;

    logic        pclk    = 1'b0;
    logic        rst_n   = 1'b1;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [3:0]  paddr   = '0;
    logic [15:0] pwdata  = '0;
    logic [15:0] prdata;
    logic        pready;
    logic [19:0] status_word = '0;

    logic        enable;
    logic        hold_enable;
    logic        manual;
    logic [4:0]  acquire_kp;
    logic [3:0]  acquire_ki_shift;
    logic [4:0]  middle_kp;
    logic [3:0]  middle_ki_shift;
    logic [4:0]  final_kp;
    logic [3:0]  final_ki_shift;
    logic [1:0]  window_scale;
    logic [1:0]  lock_scale;
    logic [15:0] fraction;
    logic [3:0]  override_coarse;
    logic [5:0]  override_fine;
    logic        override_fraction_hold;
    logic [4:0]  override_kp;
    logic        lol_clear_toggle;

    logic [15:0] word;
    int          checks = 0;
    int          errors = 0;

    jasil_registers dut (.*);

    always #5 pclk = ~pclk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %0.1f ns  %s", $realtime, what);
        end
    endtask

    task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge pclk);
        #1 penable = 1'b1;
        check(pready, "pready in the write access phase");
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(posedge pclk);
        #1 penable = 1'b1;
        check(pready, "pready in the read access phase");
        data = prdata;
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0;
    endtask

    task automatic expect_read(input logic [3:0] address, input logic [15:0] expected,
                               input string what);
        apb_read(address, word);
        check(word == expected, $sformatf("%s reads %h, expected %h", what, word, expected));
    endtask

    bit toggle_before;

    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;

        // Reset values
        expect_read(CTRL,       16'h0003, "CTRL after reset");
        expect_read(FRACTION,   16'h0000, "FRACTION after reset");
        expect_read(GEAR_ACQ,   {7'd0, 4'd6,  5'd31}, "GEAR_ACQ after reset");
        expect_read(GEAR_MID,   {7'd0, 4'd10, 5'd8},  "GEAR_MID after reset");
        expect_read(GEAR_FINAL, {7'd0, 4'd14, 5'd3},  "GEAR_FINAL after reset");
        expect_read(SEARCH,     16'h0000, "SEARCH after reset");
        expect_read(OVERRIDE,   {5'd0, 1'b0, 6'd32, 4'd8}, "OVERRIDE after reset");
        expect_read(4'd9,       16'h0000, "unused address 9");
        expect_read(4'd15,      16'h0000, "unused address 15");

        // Writes reach the control outputs and read back
        apb_write(CTRL, 16'hFFFC);
        check(!enable && !hold_enable && manual, "CTRL bits 0 to 2");
        expect_read(CTRL, 16'h0004, "CTRL keeps three bits");
        apb_write(FRACTION, 16'hC35A);
        check(fraction == 16'hC35A, "FRACTION word");
        expect_read(FRACTION, 16'hC35A, "FRACTION");
        apb_write(GEAR_ACQ, {7'h7F, 4'd5, 5'd17});
        check(acquire_kp == 5'd17 && acquire_ki_shift == 4'd5, "GEAR_ACQ fields");
        apb_write(GEAR_MID, {7'd0, 4'd9, 5'd6});
        check(middle_kp == 5'd6 && middle_ki_shift == 4'd9, "GEAR_MID fields");
        apb_write(GEAR_FINAL, {7'd0, 4'd13, 5'd2});
        check(final_kp == 5'd2 && final_ki_shift == 4'd13, "GEAR_FINAL fields");
        expect_read(GEAR_ACQ, {7'd0, 4'd5, 5'd17}, "GEAR_ACQ");
        apb_write(SEARCH, 16'hFFFF);
        check(window_scale == 2'd3 && lock_scale == 2'd3, "SEARCH fields");
        expect_read(SEARCH, 16'h0033, "SEARCH");
        apb_write(OVERRIDE, {5'd29, 1'b1, 6'd45, 4'd11});
        check(override_coarse == 4'd11 && override_fine == 6'd45 && override_fraction_hold
              && override_kp == 5'd29, "OVERRIDE fields");
        expect_read(OVERRIDE, {5'd29, 1'b1, 6'd45, 4'd11}, "OVERRIDE");

        // Status copies are read only
        status_word = {10'b10_1010_1101, 4'd13, 6'd50};
        expect_read(STATUS, 16'h02AD, "STATUS flags");
        expect_read(CODES,  {6'd0, 6'd50, 4'd13}, "CODES");
        apb_write(CODES, 16'hFFFF);
        expect_read(CODES,  {6'd0, 6'd50, 4'd13}, "CODES after a write");

        // lol is cleared by writing one to its bit
        toggle_before = lol_clear_toggle;
        apb_write(STATUS, 16'hFFEF);
        check(lol_clear_toggle == toggle_before, "zero in bit 4 leaves lol");
        apb_write(STATUS, 16'h0010);
        check(lol_clear_toggle != toggle_before, "one in bit 4 clears lol");

        // Idle bus writes nothing
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b1; pwrite = 1'b1; paddr = FRACTION; pwdata = 16'h0001;
        @(posedge pclk);
        #1 penable = 1'b0; pwrite = 1'b0;
        expect_read(FRACTION, 16'hC35A, "FRACTION after an unselected cycle");

        $display("RESULT checks=%0d errors=%0d", checks, errors);
        $finish;
    end

endmodule
