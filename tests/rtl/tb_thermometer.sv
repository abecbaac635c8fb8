// ==============================================================================
// tb_thermometer.sv  Thermometer code and its update edge
// ==============================================================================

`timescale 1ns / 1ps

module tb_thermometer;

    `include "loop_bench.svh"

    bit      was_loop_edge;
    bit      running  = 1'b0;
    int      changes  = 0;
    int      previous = 32;
    int      taken;
    realtime midway_time;
    realtime falling_time;

    // Every change of fine must fall on a midway edge
    always @(posedge fb) if (dut.timing.midway_edge) midway_time = $realtime;
    always @(negedge fb) falling_time = $realtime;

    always @(fine) begin
        if (running) begin
            changes++;
            check($realtime == midway_time && $realtime == falling_time + FB_PERIOD / 2,
                  $sformatf("fine changed off a midway edge (last midway edge %0.1f ns)", midway_time));
        end
    end

    task automatic next_falling_edge();
        @(negedge fb);
        #0.1;
    endtask

    initial begin
        reset_loop();
        check(fine == thermometer(32), "reset value is mid-scale");
        running = 1'b1;

        // Every integer through OVERRIDE
        manual = 1'b1;
        for (int count = 0; count < 64; count++) begin
            ovr_fine = 6'(count);
            ovr_frac = 16'(draw(65536));
            next_loop_edge();
            check(fine == thermometer(previous),
                  $sformatf("fine %h held after the loop edge for %0d", fine, count));
            next_falling_edge();
            check(fine == thermometer(previous),
                  $sformatf("fine %h held through the falling edge for %0d", fine, count));
            next_midway_edge();
            check(fine == thermometer(count), $sformatf("fine %h for integer %0d", fine, count));
            check($countones(fine) == count, $sformatf("%0d units on for integer %0d", $countones(fine), count));
            check(fine[63] == 1'b0, "fine63 stays low");
            previous = count;
        end

        // Integrating with random decisions
        // The count of a loop-clock edge shows from the midway edge after it
        // until the next midway edge.
        manual        = 1'b0;
        gear_ki_shift = 4'd1;
        ovr_fine      = 6'd32;
        taken         = previous;
        repeat (2000) begin
            drive(1'(draw(2)), was_loop_edge);
            if (!was_loop_edge) taken = int'(word() >> 16);
            check(fine == thermometer(taken),
                  $sformatf("fine %h at the %s edge, count %0d", fine,
                            was_loop_edge ? "loop-clock" : "midway", taken));
        end
        check(changes > 100, $sformatf("fine changed %0d times", changes));

        finish_bench();
    end

endmodule
