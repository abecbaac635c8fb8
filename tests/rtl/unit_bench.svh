// ==============================================================================
// unit_bench.svh  Loop clock and checks for loop-domain unit benches
// ==============================================================================

    logic fb         = 1'b0;
    logic rst_n      = 1'b0;
    logic loop_clock = 1'b0;
    logic loop_edge;

    int checks = 0;
    int errors = 0;

    always #2 fb = ~fb;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) loop_clock <= 1'b0;
        else        loop_clock <= ~loop_clock;
    end

    assign loop_edge = ~loop_clock;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %0.1f ns  %s", $realtime, what);
        end
    endtask

    task automatic finish_bench();
        $display("RESULT checks=%0d errors=%0d", checks, errors);
        $finish;
    endtask

    task automatic release_reset();
        rst_n = 1'b0;
        repeat (3) @(posedge fb);
        #1 rst_n = 1'b1;
    endtask

    // Returns 1 ns after the next loop-clock edge
    task automatic next_loop_edge();
        do @(posedge fb); while (!loop_edge);
        #1;
    endtask
