// ==============================================================================
// tb_handshake.sv  Word exchange, timeout and recovery
// ==============================================================================

`timescale 1ns / 1ps

module tb_handshake;

    logic        ref_clk   = 1'b0;
    logic        far_clk   = 1'b0;
    logic        ref_rst_n = 1'b0;
    logic        far_rst_n = 1'b0;
    logic        ref_phase = 1'b0;
    logic        ref_edge;
    logic        start     = 1'b0;
    logic [15:0] request_word   = 16'h0000;
    logic [11:0] far_reply_word = 12'h000;
    logic        busy;
    logic        done;
    logic        timeout;
    logic [11:0] reply_word;
    logic [15:0] far_request_word;

    bit  far_running = 1'b1;
    int  checks = 0;
    int  errors = 0;
    int  seed   = 77;
    int  ticks;

    jasil_handshake #(
        .REQUEST_WIDTH (16),
        .REPLY_WIDTH   (12),
        .REQUEST_RESET (16'hA5A5),
        .REPLY_RESET   (12'h5A5)
    ) dut (.*);

    always #2 ref_clk = ~ref_clk;
    always #2.35 if (far_running) far_clk = ~far_clk;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) ref_phase <= 1'b0;
        else            ref_phase <= ~ref_phase;
    end

    assign ref_edge = ~ref_phase;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %0.1f ns  %s", $realtime, what);
        end
    endtask

    // Returns at the next rising edge with the tick enable set
    task automatic next_tick();
        do @(negedge ref_clk); while (!ref_edge);
        @(posedge ref_clk);
    endtask

    // Starts one exchange at a tick and counts ticks until it ends
    task automatic exchange(output bit completed, output int taken);
        while (busy) @(posedge ref_clk);
        next_tick();
        #0.5 start = 1'b1;
        next_tick();
        #0.5 start = 1'b0;
        taken = 0;
        completed = 1'b0;
        forever begin
            next_tick();
            #0.5 taken++;
            if (done)    begin completed = 1'b1; break; end
            if (timeout) break;
            if (taken > 2000) break;
        end
    endtask

    bit completed;

    initial begin
        #20;
        check(far_request_word == 16'hA5A5 && reply_word == 12'h5A5, "reset words");
        ref_rst_n = 1'b1;
        far_rst_n = 1'b1;

        // Words both ways
        for (int n = 0; n < 40; n++) begin
            request_word   = 16'($random(seed));
            far_reply_word = 12'($random(seed));
            exchange(completed, ticks);
            check(completed, $sformatf("exchange %0d completes", n));
            check(far_request_word == request_word, $sformatf("request word %0d crosses", n));
            check(reply_word == far_reply_word, $sformatf("reply word %0d crosses", n));
            check(ticks < 12, $sformatf("exchange %0d in %0d ticks", n, ticks));
        end

        // The request word is held while the exchange runs
        request_word = 16'h1234;
        fork
            exchange(completed, ticks);
            begin
                wait (busy);
                @(posedge ref_clk);
                #0.5 request_word = 16'hFFFF;
            end
        join
        check(far_request_word == 16'h1234, "word taken at the start is the one delivered");

        // Far clock stopped
        far_running = 1'b0;
        exchange(completed, ticks);
        check(!completed && timeout, "exchange with a stopped far clock times out");
        check(ticks == 513 || ticks == 512, $sformatf("timeout after 512 ticks, 1024 reference cycles (%0d)", ticks));
        check(!busy, "idle after the timeout");

        // Recovery
        far_running = 1'b1;
        request_word   = 16'hBEEF;
        far_reply_word = 12'hCAF;
        exchange(completed, ticks);
        check(completed, "exchange completes after the far clock returns");
        check(far_request_word == 16'hBEEF && reply_word == 12'hCAF, "words after recovery");

        $display("RESULT checks=%0d errors=%0d", checks, errors);
        $finish;
    end

endmodule
