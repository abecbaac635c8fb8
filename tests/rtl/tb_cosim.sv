// ==============================================================================
// tb_cosim.sv  Bit order of the d_cosim vectors
// ==============================================================================

`timescale 1ns / 1ps

module tb_cosim;

    logic [28:0] control_in  = '0;
    logic [15:0] fraction_in = '0;
    logic [18:0] control_out;
    logic [31:0] fine_high;
    logic [31:0] fine_low;
    logic [21:0] integral;

    int checks = 0;
    int errors = 0;

    logic [18:0] preset_control_out;
    logic [31:0] preset_fine_high;
    logic [31:0] preset_fine_low;
    logic [21:0] preset_integral;

    jasil_cosim dut (.*);

    jasil_cosim #(
        .RESET_COARSE   (4'd3),
        .RESET_KP       (5'd31),
        .RESET_FINE     (6'd37),
        .RESET_FRACTION (16'hC000)
    ) preset_dut (
        .control_in  (control_in),
        .fraction_in (fraction_in),
        .control_out (preset_control_out),
        .fine_high   (preset_fine_high),
        .fine_low    (preset_fine_low),
        .integral    (preset_integral)
    );

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %0.1f ns  %s", $realtime, what);
        end
    endtask

    // Inputs of the loop in d_cosim order, index 0 first
    function automatic logic [44:0] loop_inputs();
        return {dut.loop.rst_n, dut.loop.fb, dut.loop.dec, dut.loop.manual,
                dut.loop.ovr_frac_hold, dut.loop.ovr_coarse, dut.loop.ovr_fine,
                dut.loop.ovr_kp, dut.loop.gear_kp, dut.loop.gear_ki_shift,
                dut.loop.ovr_frac};
    endfunction

    // Outputs of the loop in d_cosim order, index 0 first
    function automatic logic [82:0] loop_outputs();
        return {dut.loop.coarse, dut.loop.kp, dut.loop.frac, dut.loop.load,
                dut.loop.sdm_rst_b, dut.loop.fine};
    endfunction

    logic [44:0] walking;

    initial begin
        // Walking one over the 45 inputs
        for (int index = 0; index < 45; index++) begin
            walking = 45'd1 << (44 - index);
            {control_in, fraction_in} = walking;
            #1;
            check(loop_inputs() == walking, $sformatf("input index %0d", index));
        end

        // Outputs after a reset and a preset
        {control_in, fraction_in} = '0;
        #1;
        repeat (8) begin
            control_in[27] = ~control_in[27];
            #2;
        end
        check({control_out, fine_high, fine_low} == loop_outputs(), "outputs in reset");
        check(control_out == {4'd8, 5'd0, 8'd0, 1'b0, 1'b0}, "reset codes on control_out");
        check({fine_high, fine_low} == 64'h0000_0000_FFFF_FFFF, "mid-scale fine word");
        check(preset_control_out == {4'd3, 5'd31, 8'd0, 1'b0, 1'b0}, "reset codes from parameters");
        check({preset_fine_high, preset_fine_low} == 64'h0000_001F_FFFF_FFFF, "reset fine word 37");
        check(preset_dut.loop.integrator.word == {6'd37, 16'hC000}, "reset word from parameters");
        check(preset_integral == {6'd37, 16'hC000}, "reset word on integral");
        check(integral == {6'd32, 16'h0000}, "mid-scale word on integral");

        // rst_n, manual, coarse 10, fine 5, kp 17, fraction C000h
        control_in  = {1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 4'd10, 6'd5, 5'd17, 5'd3, 4'd14};
        fraction_in = 16'hC000;
        repeat (16) begin
            control_in[27] = ~control_in[27];
            #2;
        end
        check({control_out, fine_high, fine_low} == loop_outputs(), "outputs after preset");
        check(control_out[18:15] == 4'd10, "coarse in control_out bits 18 to 15");
        check(control_out[14:10] == 5'd17, "kp in control_out bits 14 to 10");
        check(control_out[9:2] == 8'hC0, "frac in control_out bits 9 to 2");
        check(control_out[0] == 1'b1, "sdm_rst_b in control_out bit 0");
        check({fine_high, fine_low} == 64'h1F, "fine word 5");
        check(integral == {6'd5, 16'hC000}, "preset word on integral");
        check(integral == dut.loop.integrator.word, "integral follows the accumulator");

        $display("RESULT checks=%0d errors=%0d", checks, errors);
        $finish;
    end

endmodule
