// ==============================================================================
// jasil_loop_control.sv  Loop-domain core with its counters and monitors
// ==============================================================================

`timescale 1ns / 1ps

module jasil_loop_control #(
    parameter int BLANK_CYCLES = 125
) (
    input  logic        fb,
    input  logic        loop_rst_n,
    input  logic        dec,
    input  logic        ref_toggle,
    input  logic        gate,

    input  logic [1:0]  mode,
    input  logic [3:0]  preset_coarse,
    input  logic [5:0]  preset_fine,
    input  logic [15:0] preset_fraction,
    input  logic [4:0]  preset_kp,
    input  logic        fraction_hold,
    input  logic [4:0]  gear_kp,
    input  logic [3:0]  gear_ki_shift,
    input  logic        acquisition_term,
    input  logic        hold_enable,
    input  logic        release_toggle,
    input  logic [1:0]  lock_scale,

    output logic [15:0] band_count,
    output logic        window_open,
    output logic        hold,
    output logic        locked,
    output logic        lost,
    output logic        settled,
    output logic        drift_low,
    output logic        drift_high,
    output logic [5:0]  fine_count,
    output logic        loop_toggle,

    output logic [3:0]  coarse,
    output logic [4:0]  kp,
    output logic [63:0] fine,
    output logic [7:0]  frac,
    output logic        load,
    output logic        sdm_rst_b
);

    localparam logic [1:0] MODE_PRESET  = 2'd0;
    localparam logic [1:0] MODE_ACQUIRE = 2'd1;
    localparam logic [1:0] MODE_MIDDLE  = 2'd2;
    localparam logic [1:0] MODE_FINAL   = 2'd3;

    logic              loop_clock;
    logic              loop_edge;
    logic [1:0]        decisions;
    logic [1:0]        mode_last;
    logic              shift;
    logic              release_last;
    logic              term_last;
    logic              term_change;
    logic              release_hold;
    logic [6:0]        blank_cycles;
    logic              testing;
    logic              slip;
    logic              aid_raise;
    logic              aid_lower;
    logic              acquiring;
    logic              window_start;
    logic              settled_end;
    logic              upshift;
    logic              handover;
    logic [19:0]       shown_sum;
    logic [19:0]       shown_sum_next;
    logic [21:0]       settled_word;

    // ------------------------------------------------------------------------
    // Loop clock and decision pairs
    // ------------------------------------------------------------------------

    // A copy of the core's phase flop and front register. The core takes
    // loop_rst_n through its own two flops, so it is released two fb edges
    // later and its loop-clock edges fall on the same fb edges as these.
    always_ff @(posedge fb or negedge loop_rst_n) begin
        if (!loop_rst_n) loop_clock <= 1'b0;
        else             loop_clock <= ~loop_clock;
    end

    assign loop_edge = ~loop_clock;

    jasil_deserialiser deserialiser (
        .fb        (fb),
        .rst_n     (loop_rst_n),
        .dec       (dec),
        .decisions (decisions)
    );

    always_ff @(posedge fb or negedge loop_rst_n) begin
        if (!loop_rst_n)    loop_toggle <= 1'b0;
        else if (loop_edge) loop_toggle <= ~loop_toggle;
    end

    // ------------------------------------------------------------------------
    // Gear shifts, release and blanking
    // ------------------------------------------------------------------------

    always_ff @(posedge fb or negedge loop_rst_n) begin
        if (!loop_rst_n) begin
            mode_last    <= MODE_PRESET;
            release_last <= 1'b0;
            term_last    <= 1'b0;
        end else begin
            mode_last    <= mode;
            release_last <= release_toggle;
            term_last    <= acquisition_term;
        end
    end

    assign shift        = (mode != mode_last);
    assign release_hold = (release_toggle != release_last);
    assign term_change  = (acquisition_term != term_last);
    assign acquiring    = (mode == MODE_ACQUIRE);

    always_ff @(posedge fb or negedge loop_rst_n) begin
        if (!loop_rst_n)                          blank_cycles <= 7'(BLANK_CYCLES);
        else if (shift || release_hold || hold)   blank_cycles <= 7'(BLANK_CYCLES);
        else if (loop_edge && blank_cycles != '0) blank_cycles <= blank_cycles - 7'd1;
    end

    assign testing = (mode != MODE_PRESET) && (blank_cycles == '0) && !hold;

    // ------------------------------------------------------------------------
    // Handover word
    // ------------------------------------------------------------------------

    // The shown word swings by up to half a unit in a balanced acquisition
    // window, so a shift to a finer gear presets the integral word to its
    // average over the last settled window instead of keeping its last value.
    assign shown_sum_next = (window_start ? 20'd0 : shown_sum) + {6'd0, fine_count, frac};

    always_ff @(posedge fb or negedge loop_rst_n) begin
        if (!loop_rst_n) begin
            shown_sum    <= '0;
            settled_word <= {6'd32, 16'd0};
        end else if (loop_edge) begin
            shown_sum <= shown_sum_next;
            if (settled_end) settled_word <= {shown_sum_next, 2'b00};
        end
    end

    assign upshift = shift && (mode == MODE_MIDDLE || mode == MODE_FINAL);

    always_ff @(posedge fb or negedge loop_rst_n) begin
        if (!loop_rst_n)     handover <= 1'b0;
        else if (upshift)    handover <= !hold;
        else if (loop_edge)  handover <= 1'b0;
    end

    // ------------------------------------------------------------------------
    // Reference watchdog and count difference
    // ------------------------------------------------------------------------

    jasil_reference_watchdog watchdog (
        .fb               (fb),
        .rst_n            (loop_rst_n),
        .loop_edge        (loop_edge),
        .ref_toggle       (ref_toggle),
        .hold_enable      (hold_enable),
        .release_hold     (release_hold),
        .clear_difference (release_hold || (mode == MODE_PRESET) || (shift && acquiring)),
        .hold             (hold),
        .slip             (slip),
        .aid_raise        (aid_raise),
        .aid_lower        (aid_lower)
    );

    // ------------------------------------------------------------------------
    // Core
    // ------------------------------------------------------------------------

    jasil_loop loop (
        .fb            (fb),
        .rst_n         (loop_rst_n),
        .dec           (dec),
        .manual        ((mode == MODE_PRESET) || handover),
        .ovr_coarse    (handover ? coarse              : preset_coarse),
        .ovr_fine      (handover ? settled_word[21:16] : preset_fine),
        .ovr_frac      (handover ? settled_word[15:0]  : preset_fraction),
        .ovr_frac_hold (fraction_hold),
        .ovr_kp        (handover ? gear_kp             : preset_kp),
        .gear_kp       (gear_kp),
        .gear_ki_shift (gear_ki_shift),
        .hold          (hold),
        .acquisition   (acquiring && acquisition_term),
        .aid_raise     (acquiring && aid_raise),
        .aid_lower     (acquiring && aid_lower),
        .coarse        (coarse),
        .kp            (kp),
        .fine          (fine),
        .frac          (frac),
        .load          (load),
        .sdm_rst_b     (sdm_rst_b)
    );

    // Thermometer to count
    // Bit n of the thermometer is set when the count exceeds n, so each
    // count bit picks one thermometer bit chosen by the bits above it.
    always_comb begin
        logic [5:0] found;
        found = '0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            found[bit_index] = fine[int'(found) + (1 << bit_index) - 1];
        end
        fine_count = found;
    end

    // ------------------------------------------------------------------------
    // Band counter
    // ------------------------------------------------------------------------

    jasil_band_counter band_counter (
        .fb          (fb),
        .rst_n       (loop_rst_n),
        .loop_edge   (loop_edge),
        .gate        (gate),
        .hold        (hold),
        .count       (band_count),
        .window_open (window_open)
    );

    // ------------------------------------------------------------------------
    // Lock, loss of lock and drift
    // ------------------------------------------------------------------------

    jasil_lock_detector lock_detector (
        .fb         (fb),
        .rst_n      (loop_rst_n),
        .loop_edge  (loop_edge),
        .active     (testing && (mode == MODE_FINAL)),
        .decisions  (decisions),
        .fine_count (fine_count),
        .lock_scale (lock_scale),
        .locked     (locked)
    );

    jasil_loss_detector loss_detector (
        .fb           (fb),
        .rst_n        (loop_rst_n),
        .loop_edge    (loop_edge),
        .active       (testing),
        .judge        (mode == MODE_MIDDLE || mode == MODE_FINAL),
        .clear        (shift || release_hold || term_change),
        .decisions    (decisions),
        .slip         (slip),
        .lost         (lost),
        .settled      (settled),
        .window_start (window_start),
        .settled_end  (settled_end)
    );

    jasil_drift_monitor drift_monitor (
        .fb         (fb),
        .rst_n      (loop_rst_n),
        .loop_edge  (loop_edge),
        .enable     ((mode == MODE_MIDDLE || mode == MODE_FINAL) && testing),
        .clear      (mode == MODE_PRESET),
        .fine_count (fine_count),
        .drift_low  (drift_low),
        .drift_high (drift_high)
    );

endmodule
