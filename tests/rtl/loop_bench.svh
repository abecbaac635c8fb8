// ==============================================================================
// loop_bench.svh  Shared clock, DUT and checks for loop testbenches
// ==============================================================================

    localparam real         FB_PERIOD   = 4.0;
    localparam logic [21:0] WORD_MAX    = '1;

    // ------------------------------------------------------------------------
    // Stimulus and DUT
    // ------------------------------------------------------------------------

    logic        fb            = 1'b0;
    logic        rst_n         = 1'b0;
    logic        dec           = 1'b0;
    logic        manual        = 1'b0;
    logic [3:0]  ovr_coarse    = 4'd0;
    logic [5:0]  ovr_fine      = 6'd0;
    logic [15:0] ovr_frac      = 16'd0;
    logic        ovr_frac_hold = 1'b0;
    logic [4:0]  ovr_kp        = 5'd0;
    logic [4:0]  gear_kp       = 5'd0;
    logic [3:0]  gear_ki_shift = 4'd14;
    logic [3:0]  coarse;
    logic [4:0]  kp;
    logic [63:0] fine;
    logic [7:0]  frac;
    logic        load;
    logic        sdm_rst_b;

    int checks = 0;
    int errors = 0;
    int seed   = 20261;

    jasil_loop dut (.*);

    always #(FB_PERIOD / 2) fb = ~fb;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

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

    // Fixed-seed draw from 0 to limit - 1
    function automatic int draw(input int limit);
        return int'($unsigned($random(seed)) % limit);
    endfunction

    function automatic logic [21:0] word();
        return dut.integrator.word;
    endfunction

    function automatic logic [63:0] thermometer(input int count);
        return ~({64{1'b1}} << count);
    endfunction

    // ------------------------------------------------------------------------
    // Sequencing
    // ------------------------------------------------------------------------

    // Waits for the next fb rising edge and reports whether it was a
    // loop-clock edge; returns 100 ps later, after the flops have moved.
    task automatic next_edge(output bit was_loop_edge);
        @(posedge fb);
        was_loop_edge = dut.timing.loop_edge;
        #0.1;
    endtask

    task automatic next_loop_edge();
        bit was_loop_edge;
        do next_edge(was_loop_edge); while (!was_loop_edge);
    endtask

    task automatic next_midway_edge();
        bit was_loop_edge;
        do next_edge(was_loop_edge); while (was_loop_edge);
    endtask

    // Sets the decision for the next fb rising edge and returns just after
    // that edge. dec changes after the falling edge, as the retiming flop
    // drives it, so this must be called between a rising and a falling edge.
    task automatic drive(input bit value, output bit was_loop_edge);
        @(negedge fb);
        #0.1 dec = value;
        next_edge(was_loop_edge);
    endtask

    task automatic reset_loop();
        rst_n = 1'b0;
        repeat (3) @(posedge fb);
        #1.0 rst_n = 1'b1;
        @(posedge sdm_rst_b);
        #0.1;
    endtask
