// ==============================================================================
// jasil_logic.sv  Control logic of the IP, all three domains
// ==============================================================================

`timescale 1ns / 1ps

module jasil_logic (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        dec,
    input  logic        rst_n,

    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    output logic        locked,
    output logic        alert,

    output logic        bias_en,
    output logic [3:0]  coarse,
    output logic [4:0]  kp,
    output logic [63:0] fine,
    output logic [7:0]  frac,
    output logic        load,
    output logic        sdm_rst_b
);

    // ------------------------------------------------------------------------
    // Exchange words and their reset values
    // ------------------------------------------------------------------------

    localparam int CONTROL_WIDTH = 67;
    localparam int STATUS_WIDTH  = 19;
    localparam int COMMAND_WIDTH = 48;
    localparam int REPLY_WIDTH   = 32;

    // enable, hold_enable, manual, gears, scales, fraction, OVERRIDE, lol clear
    localparam logic [CONTROL_WIDTH-1:0] CONTROL_RESET = {
        1'b1,       1'b1,  1'b0,
        5'd31,      4'd6,
        5'd8,       4'd10,
        5'd3,       4'd14,
        2'd0,       2'd0,
        16'd0,
        4'd8,       6'd32, 1'b0, 5'd0,
        1'b0
    };

    // mode, preset codes, gear, term, hold_enable, release, lock scale
    localparam logic [COMMAND_WIDTH-1:0] COMMAND_RESET = {
        2'd0,
        4'd8,       6'd32, 16'd0, 5'd0, 1'b0,
        5'd0,       4'd0,
        1'b0,       1'b1,  1'b0,
        2'd0
    };

    // band count, window, locked, lost, settled, drift, coarse, fine
    localparam logic [REPLY_WIDTH-1:0] REPLY_RESET = {
        16'd0,
        1'b0,       1'b0,  1'b0,  1'b0,
        1'b0,       1'b0,
        4'd8,       6'd32
    };

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------

    logic                     ref_rst_n;
    logic                     loop_rst_n;
    logic                     apb_rst_n;
    logic                     ref_phase;
    logic                     ref_edge;
    logic                     ref_toggle;

    logic [CONTROL_WIDTH-1:0] control_apb;
    logic [CONTROL_WIDTH-1:0] control;
    logic [STATUS_WIDTH-1:0]  status_ref;
    logic [STATUS_WIDTH-1:0]  status_held;
    logic [STATUS_WIDTH:0]    status_apb;
    logic [COMMAND_WIDTH-1:0] command_ref;
    logic [COMMAND_WIDTH-1:0] command_loop;
    logic [REPLY_WIDTH-1:0]   reply_loop;
    logic [REPLY_WIDTH-1:0]   reply;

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

    logic        apb_enable;
    logic        apb_hold_enable;
    logic        apb_manual;
    logic [4:0]  apb_acquire_kp;
    logic [3:0]  apb_acquire_ki_shift;
    logic [4:0]  apb_middle_kp;
    logic [3:0]  apb_middle_ki_shift;
    logic [4:0]  apb_final_kp;
    logic [3:0]  apb_final_ki_shift;
    logic [1:0]  apb_window_scale;
    logic [1:0]  apb_lock_scale;
    logic [15:0] apb_fraction;
    logic [3:0]  apb_override_coarse;
    logic [5:0]  apb_override_fine;
    logic        apb_override_fraction_hold;
    logic [4:0]  apb_override_kp;
    logic        apb_lol_clear_toggle;

    logic        loop_busy;
    logic        loop_done;
    logic        loop_timeout;
    logic        loop_start;
    logic        register_busy;
    logic        register_done;
    logic        register_timeout;

    logic        gate;
    logic [2:0]  state;
    logic        band_error;
    logic        loop_clock_dead;
    logic        loss_event;
    logic        sequence_locked;
    logic        lol;
    logic        lol_clear_last;
    logic        hold_seen;
    logic        apb_hold_seen;
    logic        locked_ref;
    logic        locked_seen;

    logic [1:0]  mode;
    logic [3:0]  preset_coarse;
    logic [5:0]  preset_fine;
    logic [15:0] preset_fraction;
    logic [4:0]  preset_kp;
    logic        fraction_hold;
    logic [4:0]  gear_kp;
    logic [3:0]  gear_ki_shift;
    logic        acquisition_term;
    logic        release_toggle;

    logic [1:0]  loop_mode;
    logic [3:0]  loop_preset_coarse;
    logic [5:0]  loop_preset_fine;
    logic [15:0] loop_preset_fraction;
    logic [4:0]  loop_preset_kp;
    logic        loop_fraction_hold;
    logic [4:0]  loop_gear_kp;
    logic [3:0]  loop_gear_ki_shift;
    logic        loop_acquisition_term;
    logic        loop_hold_enable;
    logic        loop_release_toggle;
    logic [1:0]  loop_lock_scale;

    logic [15:0] band_count;
    logic        window_open;
    logic        loop_locked;
    logic        lost;
    logic        settled;
    logic        drift_low;
    logic        drift_high;
    logic [3:0]  reported_coarse;
    logic [5:0]  reported_fine;

    logic [15:0] loop_band_count;
    logic        loop_window_open;
    logic        loop_hold;
    logic        loop_lock;
    logic        loop_lost;
    logic        loop_settled;
    logic        loop_drift_low;
    logic        loop_drift_high;
    logic [5:0]  loop_fine_count;
    logic        loop_toggle;

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------

    jasil_reset_sync ref_reset_sync (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    jasil_reset_sync loop_reset_sync (
        .clk        (fb),
        .rst_n      (rst_n),
        .rst_sync_n (loop_rst_n)
    );

    jasil_reset_sync apb_reset_sync (
        .clk        (pclk),
        .rst_n      (rst_n),
        .rst_sync_n (apb_rst_n)
    );

    // ------------------------------------------------------------------------
    // Reference domain clock
    // ------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) ref_phase <= 1'b0;
        else            ref_phase <= ~ref_phase;
    end

    assign ref_edge = ~ref_phase;

    // Toggled at every 125 MHz tick for the loop's watchdog
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)    ref_toggle <= 1'b0;
        else if (ref_edge) ref_toggle <= ~ref_toggle;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    assign {enable, hold_enable, manual,
            acquire_kp, acquire_ki_shift,
            middle_kp, middle_ki_shift,
            final_kp, final_ki_shift,
            window_scale, lock_scale,
            fraction,
            override_coarse, override_fine, override_fraction_hold, override_kp,
            lol_clear_toggle} = control;

    assign {band_count,
            window_open, loop_locked, lost, settled,
            drift_low, drift_high,
            reported_coarse, reported_fine} = reply;

    jasil_synchroniser hold_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (loop_hold),
        .q     (hold_seen)
    );

    jasil_sequencer sequencer (
        .ref_clk                (ref_clk),
        .rst_n                  (ref_rst_n),
        .ref_edge               (ref_edge),
        .enable                 (enable),
        .manual                 (manual),
        .acquire_kp             (acquire_kp),
        .acquire_ki_shift       (acquire_ki_shift),
        .middle_kp              (middle_kp),
        .middle_ki_shift        (middle_ki_shift),
        .final_kp               (final_kp),
        .final_ki_shift         (final_ki_shift),
        .window_scale           (window_scale),
        .override_coarse        (override_coarse),
        .override_fine          (override_fine),
        .override_fraction      (fraction),
        .override_fraction_hold (override_fraction_hold),
        .override_kp            (override_kp),
        .busy                   (loop_busy),
        .done                   (loop_done),
        .timeout                (loop_timeout),
        .band_count             (band_count),
        .window_open            (window_open),
        .loop_locked            (loop_locked),
        .lost                   (lost),
        .settled                (settled),
        .hold                   (hold_seen),
        .loop_toggle            (loop_toggle),
        .start                  (loop_start),
        .gate                   (gate),
        .bias_en                (bias_en),
        .state                  (state),
        .band_error             (band_error),
        .loop_clock_dead        (loop_clock_dead),
        .loss_event             (loss_event),
        .locked                 (sequence_locked),
        .mode                   (mode),
        .preset_coarse          (preset_coarse),
        .preset_fine            (preset_fine),
        .preset_fraction        (preset_fraction),
        .preset_kp              (preset_kp),
        .fraction_hold          (fraction_hold),
        .gear_kp                (gear_kp),
        .gear_ki_shift          (gear_ki_shift),
        .acquisition_term       (acquisition_term),
        .release_toggle         (release_toggle)
    );

    // ------------------------------------------------------------------------
    // Flags and outputs of the reference domain
    // ------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            lol            <= 1'b0;
            lol_clear_last <= 1'b0;
            locked_ref     <= 1'b0;
            alert          <= 1'b0;
        end else if (ref_edge) begin
            lol_clear_last <= lol_clear_toggle;
            if (loss_event)                              lol <= 1'b1;
            else if (lol_clear_toggle != lol_clear_last) lol <= 1'b0;

            locked_ref <= sequence_locked;
            alert      <= band_error || loop_clock_dead || lol || drift_low || drift_high;
        end
    end

    // ------------------------------------------------------------------------
    // Locked output
    // ------------------------------------------------------------------------

    // The pin is a loop-domain flop, so hold takes it down while the reference
    // is away. Its clear comes straight from the reference domain's flop, so a
    // stopped loop clock cannot leave it high, and it rises only through the
    // synchroniser below, after the clear has been released.
    jasil_synchroniser locked_sync (
        .clk   (fb),
        .rst_n (locked_ref),
        .d     (1'b1),
        .q     (locked_seen)
    );

    always_ff @(posedge fb or negedge locked_ref) begin
        if (!locked_ref) locked <= 1'b0;
        else             locked <= locked_seen && !loop_hold;
    end

    assign status_ref = {drift_high, drift_low, loop_clock_dead, band_error, lol,
                         locked_ref, state, reported_coarse, reported_fine};

    // ------------------------------------------------------------------------
    // Crossing to the register block
    // ------------------------------------------------------------------------

    // Exchanged continuously. With pclk stopped every exchange times out and
    // the sequencer keeps the last control word it received.
    jasil_handshake #(
        .REQUEST_WIDTH (STATUS_WIDTH),
        .REPLY_WIDTH   (CONTROL_WIDTH),
        .REPLY_RESET   (CONTROL_RESET)
    ) register_exchange (
        .ref_clk          (ref_clk),
        .ref_rst_n        (ref_rst_n),
        .ref_edge         (ref_edge),
        .start            (1'b1),
        .request_word     (status_ref),
        .busy             (register_busy),
        .done             (register_done),
        .timeout          (register_timeout),
        .reply_word       (control),
        .far_clk          (pclk),
        .far_rst_n        (apb_rst_n),
        .far_reply_word   (control_apb),
        .far_request_word (status_held)
    );

    // The hold flag reaches pclk by its own synchroniser, because the
    // exchange above stops with the reference.
    jasil_synchroniser apb_hold_sync (
        .clk   (pclk),
        .rst_n (apb_rst_n),
        .d     (loop_hold),
        .q     (apb_hold_seen)
    );

    assign status_apb = {status_held[18:15], apb_hold_seen, status_held[14:0]};

    logic unused_exchange;
    assign unused_exchange = &{1'b0, register_busy, register_done, register_timeout};

    // ------------------------------------------------------------------------
    // Crossing to the loop domain
    // ------------------------------------------------------------------------

    assign command_ref = {mode,
                          preset_coarse, preset_fine, preset_fraction, preset_kp, fraction_hold,
                          gear_kp, gear_ki_shift,
                          acquisition_term, hold_enable, release_toggle,
                          lock_scale};

    jasil_handshake #(
        .REQUEST_WIDTH (COMMAND_WIDTH),
        .REPLY_WIDTH   (REPLY_WIDTH),
        .REQUEST_RESET (COMMAND_RESET),
        .REPLY_RESET   (REPLY_RESET)
    ) loop_exchange (
        .ref_clk          (ref_clk),
        .ref_rst_n        (ref_rst_n),
        .ref_edge         (ref_edge),
        .start            (loop_start),
        .request_word     (command_ref),
        .busy             (loop_busy),
        .done             (loop_done),
        .timeout          (loop_timeout),
        .reply_word       (reply),
        .far_clk          (fb),
        .far_rst_n        (loop_rst_n),
        .far_reply_word   (reply_loop),
        .far_request_word (command_loop)
    );

    // ------------------------------------------------------------------------
    // Loop domain
    // ------------------------------------------------------------------------

    assign {loop_mode,
            loop_preset_coarse, loop_preset_fine, loop_preset_fraction, loop_preset_kp,
            loop_fraction_hold,
            loop_gear_kp, loop_gear_ki_shift,
            loop_acquisition_term, loop_hold_enable, loop_release_toggle,
            loop_lock_scale} = command_loop;

    jasil_loop_control loop_control (
        .fb               (fb),
        .loop_rst_n       (loop_rst_n),
        .dec              (dec),
        .ref_toggle       (ref_toggle),
        .gate             (gate),
        .mode             (loop_mode),
        .preset_coarse    (loop_preset_coarse),
        .preset_fine      (loop_preset_fine),
        .preset_fraction  (loop_preset_fraction),
        .preset_kp        (loop_preset_kp),
        .fraction_hold    (loop_fraction_hold),
        .gear_kp          (loop_gear_kp),
        .gear_ki_shift    (loop_gear_ki_shift),
        .acquisition_term (loop_acquisition_term),
        .hold_enable      (loop_hold_enable),
        .release_toggle   (loop_release_toggle),
        .lock_scale       (loop_lock_scale),
        .band_count       (loop_band_count),
        .window_open      (loop_window_open),
        .hold             (loop_hold),
        .locked           (loop_lock),
        .lost             (loop_lost),
        .settled          (loop_settled),
        .drift_low        (loop_drift_low),
        .drift_high       (loop_drift_high),
        .fine_count       (loop_fine_count),
        .loop_toggle      (loop_toggle),
        .coarse           (coarse),
        .kp               (kp),
        .fine             (fine),
        .frac             (frac),
        .load             (load),
        .sdm_rst_b        (sdm_rst_b)
    );

    assign reply_loop = {loop_band_count,
                         loop_window_open, loop_lock, loop_lost, loop_settled,
                         loop_drift_low, loop_drift_high,
                         coarse, loop_fine_count};

    // ------------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------------

    jasil_registers registers (
        .pclk                   (pclk),
        .rst_n                  (apb_rst_n),
        .psel                   (psel),
        .penable                (penable),
        .pwrite                 (pwrite),
        .paddr                  (paddr),
        .pwdata                 (pwdata),
        .prdata                 (prdata),
        .pready                 (pready),
        .status_word            (status_apb),
        .enable                 (apb_enable),
        .hold_enable            (apb_hold_enable),
        .manual                 (apb_manual),
        .acquire_kp             (apb_acquire_kp),
        .acquire_ki_shift       (apb_acquire_ki_shift),
        .middle_kp              (apb_middle_kp),
        .middle_ki_shift        (apb_middle_ki_shift),
        .final_kp               (apb_final_kp),
        .final_ki_shift         (apb_final_ki_shift),
        .window_scale           (apb_window_scale),
        .lock_scale             (apb_lock_scale),
        .fraction               (apb_fraction),
        .override_coarse        (apb_override_coarse),
        .override_fine          (apb_override_fine),
        .override_fraction_hold (apb_override_fraction_hold),
        .override_kp            (apb_override_kp),
        .lol_clear_toggle       (apb_lol_clear_toggle)
    );

    assign control_apb = {apb_enable, apb_hold_enable, apb_manual,
                          apb_acquire_kp, apb_acquire_ki_shift,
                          apb_middle_kp, apb_middle_ki_shift,
                          apb_final_kp, apb_final_ki_shift,
                          apb_window_scale, apb_lock_scale,
                          apb_fraction,
                          apb_override_coarse, apb_override_fine, apb_override_fraction_hold,
                          apb_override_kp,
                          apb_lol_clear_toggle};

endmodule
