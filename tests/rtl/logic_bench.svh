// ==============================================================================
// logic_bench.svh  Plant, clocks, APB and checks for jasil_logic benches
// ==============================================================================

    localparam real REF_PERIOD  = 4.0;
    localparam real PCLK_PERIOD = 10.0;

    localparam logic [3:0] CTRL       = 4'd0;
    localparam logic [3:0] STATUS     = 4'd1;
    localparam logic [3:0] CODES      = 4'd2;
    localparam logic [3:0] FRACTION   = 4'd3;
    localparam logic [3:0] GEAR_ACQ   = 4'd4;
    localparam logic [3:0] GEAR_MID   = 4'd5;
    localparam logic [3:0] GEAR_FINAL = 4'd6;
    localparam logic [3:0] SEARCH     = 4'd7;
    localparam logic [3:0] OVERRIDE   = 4'd8;

    localparam logic [2:0] STATE_IDLE    = 3'd0;
    localparam logic [2:0] STATE_BIAS    = 3'd1;
    localparam logic [2:0] STATE_SEARCH  = 3'd2;
    localparam logic [2:0] STATE_ACQUIRE = 3'd3;
    localparam logic [2:0] STATE_MIDDLE  = 3'd4;
    localparam logic [2:0] STATE_FINAL   = 3'd5;
    localparam logic [2:0] STATE_MANUAL  = 3'd6;
    localparam logic [2:0] STATE_ERROR   = 3'd7;

    // ------------------------------------------------------------------------
    // Plant
    // ------------------------------------------------------------------------

    // DCO frequency rises with coarse band, fine count, fraction and an early
    // pd_q; the detector samples fb at the reference edge and the retiming
    // flop hands pd_q on at the falling fb edge.
    real band_zero_hz = 7.600e9;
    real band_step_hz = 51.0e6;
    real fine_unit_hz = 7.5e6;
    real pstep_hz     = 50.0e3;

    bit  ref_running  = 1'b1;
    bit  fb_running   = 1'b1;
    bit  pclk_running = 1'b1;

    logic        ref_clk = 1'b0;
    logic        pclk    = 1'b0;
    logic        fb      = 1'b0;
    logic        dec     = 1'b0;
    logic        pd_q    = 1'b0;
    logic        rst_n   = 1'b0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [3:0]  paddr   = 4'd0;
    logic [15:0] pwdata  = 16'd0;
    logic [15:0] prdata;
    logic        pready;
    logic        locked;
    logic        alert;
    logic        bias_en;
    logic [3:0]  coarse;
    logic [4:0]  kp;
    logic [63:0] fine;
    logic [7:0]  frac;
    logic        load;
    logic        sdm_rst_b;

    int checks = 0;
    int errors = 0;

    jasil_logic dut (.*);

    function automatic int ones(input logic [63:0] word);
        int total;
        total = 0;
        for (int i = 0; i < 64; i++) total += int'(word[i]);
        return total;
    endfunction

    logic [7:0] frac_at_tank = 8'd0;
    always @(negedge fb) if (load) frac_at_tank <= frac;

    function automatic real dco_hz();
        return band_zero_hz + real'(coarse) * band_step_hz
             + (real'(ones(fine)) - 32.0 + real'(frac_at_tank) / 256.0) * fine_unit_hz
             + (pd_q ? 0.5 : -0.5) * real'(kp) * pstep_hz;
    endfunction

    // Sixteen DCO periods to each half period of fb
    initial begin
        forever begin
            if (!fb_running) @(posedge fb_running);
            #(16.0e9 / dco_hz()) fb = ~fb;
        end
    end

    real ref_step_ns = 0.0;

    // A reference step delays every edge after it by ref_step_ns
    real ref_half_period;

    always begin
        ref_half_period = REF_PERIOD / 2 + ref_step_ns;
        ref_step_ns     = 0.0;
        #(ref_half_period);
        if (ref_running) ref_clk = ~ref_clk;
        else begin
            ref_clk = 1'b0;
            @(posedge ref_running);
        end
    end

    always begin
        #(PCLK_PERIOD / 2) if (pclk_running) pclk = ~pclk;
        else begin
            pclk = 1'b0;
            @(posedge pclk_running);
        end
    end

    always @(posedge ref_clk) pd_q <= ~fb;
    always @(negedge fb)      dec  <= pd_q;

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

    function automatic logic [2:0] state();
        return dut.sequencer.state;
    endfunction

    // ------------------------------------------------------------------------
    // APB
    // ------------------------------------------------------------------------

    task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        check(pready, "pready in a write access");
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    // Returns the word seen at the end of the access phase. The bench keeps
    // pclk running by itself, so a read completes whatever the other clocks do.
    task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
        @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        check(pready, "pready in a read access");
        data = prdata;
        #1 psel = 1'b0; penable = 1'b0;
    endtask

    task automatic reset_logic();
        rst_n = 1'b0;
        #50 rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence record
    // ------------------------------------------------------------------------

    logic [2:0] states [$];
    real        entered [8];
    real        windows [$];
    logic [3:0] window_bands [$];
    real        gate_rise;
    bit         closed_before_middle = 1'b1;
    bit         fine_held_in_search  = 1'b1;
    bit         loop_closed          = 1'b0;

    function automatic string state_list();
        string text;
        text = "";
        foreach (states[i]) text = {text, $sformatf(" %0d", states[i])};
        return text;
    endfunction

    function automatic string window_list();
        string text;
        text = "";
        foreach (windows[i]) text = {text, $sformatf(" %0.0f ns on %0d", windows[i], window_bands[i])};
        return text;
    endfunction

    task automatic clear_record();
        states.delete();
        windows.delete();
        window_bands.delete();
        foreach (entered[i]) entered[i] = -1.0;
    endtask

    initial begin
        clear_record();
        forever begin
            @(dut.sequencer.state);
            states.push_back(dut.sequencer.state);
            entered[dut.sequencer.state] = $realtime;
        end
    end

    initial gate_rise = -1.0;

    always @(dut.gate) begin
        if (dut.gate === 1'b1) gate_rise = $realtime;
        else if (gate_rise >= 0.0) begin
            windows.push_back($realtime - gate_rise);
            window_bands.push_back(coarse);
            gate_rise = -1.0;
        end
    end

    always @(dut.sequencer.mode) begin
        if (dut.sequencer.mode == 2'd2 && dut.sequencer.acquisition_term) closed_before_middle = 1'b0;
        if (dut.sequencer.mode != 2'd0) loop_closed = 1'b1;
    end

    always @(posedge fb) begin
        if (dut.sequencer.state == STATE_SEARCH && dut.gate === 1'b1 && ones(fine) != 32)
            fine_held_in_search = 1'b0;
    end

    // Waits for locked or the hold flag with a limit in nanoseconds
    task automatic wait_locked(input real limit_ns);
        real stop;
        stop = $realtime + limit_ns;
        while (locked !== 1'b1 && $realtime < stop) #8;
    endtask

    task automatic wait_hold(input logic value, input real limit_ns);
        real stop;
        stop = $realtime + limit_ns;
        while (dut.loop_hold !== value && $realtime < stop) #1;
    endtask

    // Waits for a state with a limit in microseconds; returns whether it came
    task automatic wait_state(input logic [2:0] wanted, input real limit_us, output bit reached);
        real stop;
        stop    = $realtime + limit_us * 1000.0;
        reached = 1'b0;
        while ($realtime < stop && !reached) begin
            #8;
            reached = (state() == wanted);
        end
    endtask
