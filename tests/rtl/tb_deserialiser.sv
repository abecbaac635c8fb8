// ==============================================================================
// tb_deserialiser.sv  Decision order, pairing and latency
// ==============================================================================

`timescale 1ns / 1ps

module tb_deserialiser;

    `include "loop_bench.svh"

    bit          was_loop_edge;
    bit          sample;
    bit          older;
    bit          newer;
    logic [21:0] expected;
    logic [63:0] fine_before;
    realtime     sample_time;
    realtime     loop_time;
    realtime     change_time;

    function automatic logic [21:0] apply_pair(input logic [21:0] value, input bit first,
                                               input bit second, input int shift);
        int sum;
        sum = int'(value);
        if (first && second)   sum += 2 ** (17 - shift);
        if (!first && !second) sum -= 2 ** (17 - shift);
        if (sum < 0) sum = 0;
        if (sum > int'(WORD_MAX)) sum = int'(WORD_MAX);
        return 22'(sum);
    endfunction

    always @(fine) change_time = $realtime;

    initial begin
        gear_ki_shift = 4'd14;
        reset_loop();

        // Order in the front register
        drive(1'b1, was_loop_edge);
        drive(1'b0, was_loop_edge);
        check(dut.decisions == 2'b10, "older decision in bit 1, newer in bit 0");
        drive(1'b1, was_loop_edge);
        check(dut.decisions == 2'b01, "front register shifts on every fb edge");

        // Pairing over random decisions
        // The update at a loop-clock edge uses the samples of the two fb
        // edges before it, the previous loop-clock edge and the midway edge.
        for (int shift = 2; shift <= 14; shift += 4) begin
            gear_ki_shift = 4'(shift);
            next_loop_edge();
            expected = word();
            older    = dut.decisions[1];
            newer    = dut.decisions[0];
            repeat (400) begin
                sample = 1'(draw(100) < 60);
                drive(sample, was_loop_edge);
                if (was_loop_edge) expected = apply_pair(expected, older, newer, shift);
                check(word() == expected,
                      $sformatf("ki_shift %0d word %h, expected %h", shift, word(), expected));
                older = newer;
                newer = sample;
            end
        end

        // Latency from a sample to the fine word
        gear_ki_shift = 4'd0;
        manual        = 1'b1;
        ovr_fine      = 6'd30;
        ovr_frac      = 16'd0;
        next_loop_edge();
        repeat (6) begin
            drive(1'b1, was_loop_edge);
            drive(1'b0, was_loop_edge);
        end
        manual = 1'b0;
        repeat (4) begin
            drive(1'b1, was_loop_edge);
            drive(1'b0, was_loop_edge);
        end
        check(was_loop_edge, "sequence ends on a loop-clock edge");
        check(word() == {6'd30, 16'd0}, "mixed pairs leave the word alone");
        check(fine == thermometer(30), "mixed pairs leave the fine word alone");

        // Late samples at a loop-clock edge and at the midway edge after it
        drive(1'b1, was_loop_edge);
        drive(1'b1, was_loop_edge);
        sample_time = $realtime;
        drive(1'b1, was_loop_edge);
        drive(1'b0, was_loop_edge);
        loop_time = $realtime;
        check(was_loop_edge, "update on a loop-clock edge");
        check(word() == {6'd32, 16'd0}, "late pair moves the word by two units");
        check(fine == thermometer(30), "fine word waits for the midway edge");
        @(negedge fb);
        #0.1 dec = 1'b1;
        check(fine == thermometer(30), "fine word held through the falling edge after the update");
        next_edge(was_loop_edge);
        check(!was_loop_edge, "next rising edge is the midway edge");
        check(fine == thermometer(32), "fine word follows at the midway edge");
        check(change_time - loop_time > 3.5 && change_time - loop_time < 4.5,
              $sformatf("fine word changes 4 ns after the update, got %0.2f ns",
                        change_time - loop_time));
        check(change_time - sample_time > 11.5 && change_time - sample_time < 12.5,
              $sformatf("first sample reaches the fine word after 12 ns, got %0.2f ns",
                        change_time - sample_time));

        finish_bench();
    end

endmodule
