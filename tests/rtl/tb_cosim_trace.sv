// ==============================================================================
// tb_cosim_trace.sv  jasil_cosim outputs against a recorded trace
// ==============================================================================

`timescale 1ns / 1ps

module tb_cosim_trace;

    localparam int    STEPS      = 3000;
    localparam string TRACE_FILE = "tests/cases/cosim_trace.hex";

    logic [28:0]  control_in  = '0;
    logic [15:0]  fraction_in = '0;
    logic [18:0]  control_out;
    logic [31:0]  fine_high;
    logic [31:0]  fine_low;
    logic [21:0]  integral;

    logic [127:0] trace [STEPS];
    logic [127:0] seen;
    int           record_file;
    bit           recording;
    int           seed   = 4242;
    int           checks = 0;
    int           errors = 0;
    int           mismatches = 0;

    jasil_cosim dut (.*);

    function automatic int draw(input int limit);
        return int'($unsigned($random(seed)) % limit);
    endfunction

    // Quasi-static inputs change only while fb is low, as in the decks
    task automatic stir_inputs(input int step);
        if (step == 41 || step == 2201)       control_in[28] = 1'b1;
        if (step == 2101)                     control_in[28] = 1'b0;
        if (draw(60) == 0)                    control_in[25] = ~control_in[25];
        if (draw(90) == 0)                    control_in[24] = ~control_in[24];
        if (draw(40) == 0)                    control_in[23:14] = 10'(draw(1024));
        if (draw(40) == 0)                    control_in[13:9]  = 5'(draw(32));
        if (draw(50) == 0)                    control_in[8:4]   = 5'(draw(32));
        if (draw(50) == 0)                    control_in[3:0]   = 4'(draw(16));
        if (draw(30) == 0)                    fraction_in       = 16'(draw(65536));
    endtask

    initial begin
        recording = $test$plusargs("record");
        if (recording) begin
            record_file = $fopen(TRACE_FILE, "w");
            $fdisplay(record_file, "// Recorded by tb_cosim_trace.sv run with +record from the project root");
        end else begin
            $readmemh(TRACE_FILE, trace);
        end
        control_in[3:0] = 4'd14;

        for (int step = 0; step < STEPS; step++) begin
            // fb toggles every 2 ns; dec changes after the falling edge
            #1;
            if (control_in[27]) begin
                control_in[27] = 1'b0;
                #0.1 control_in[26] = 1'(draw(2));
                stir_inputs(step);
            end else begin
                control_in[27] = 1'b1;
            end
            #0.9;

            seen = {23'd0, control_out, fine_high, fine_low, integral};
            if (recording) begin
                $fdisplay(record_file, "%h", seen);
            end else begin
                checks++;
                if (seen !== trace[step]) begin
                    errors++;
                    if (mismatches++ < 10)
                        $display("FAIL %0.1f ns  step %0d outputs %h, recorded %h",
                                 $realtime, step, seen, trace[step]);
                end
            end
        end

        if (recording) $fclose(record_file);
        $display("RESULT checks=%0d errors=%0d", checks, errors);
        $finish;
    end

endmodule
