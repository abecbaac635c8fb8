// ==============================================================================
// jasil_sequencer.sv  Start-up sequencer and band search, reference domain
// ==============================================================================

`timescale 1ns / 1ps

module jasil_sequencer #(
    parameter int BIAS_TICKS        = 125,
    parameter int RESUME_TICKS      = 8,
    parameter int ALIVE_TICKS       = 64,
    parameter int FINE_PER_COUNT    = 4,
    parameter int HALF_BAND_EIGHTHS = 7
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        ref_edge,

    input  logic        enable,
    input  logic        manual,
    input  logic [4:0]  acquire_kp,
    input  logic [3:0]  acquire_ki_shift,
    input  logic [4:0]  middle_kp,
    input  logic [3:0]  middle_ki_shift,
    input  logic [4:0]  final_kp,
    input  logic [3:0]  final_ki_shift,
    input  logic [1:0]  window_scale,
    input  logic [3:0]  override_coarse,
    input  logic [5:0]  override_fine,
    input  logic [15:0] override_fraction,
    input  logic        override_fraction_hold,
    input  logic [4:0]  override_kp,

    input  logic        busy,
    input  logic        done,
    input  logic        timeout,
    input  logic [15:0] band_count,
    input  logic        window_open,
    input  logic        loop_locked,
    input  logic        lost,
    input  logic        settled,
    input  logic        hold,
    input  logic        loop_toggle,

    output logic        start,
    output logic        gate,
    output logic        bias_en,
    output logic [2:0]  state,
    output logic        band_error,
    output logic        loop_clock_dead,
    output logic        loss_event,
    output logic        locked,

    output logic [1:0]  mode,
    output logic [3:0]  preset_coarse,
    output logic [5:0]  preset_fine,
    output logic [15:0] preset_fraction,
    output logic [4:0]  preset_kp,
    output logic        fraction_hold,
    output logic [4:0]  gear_kp,
    output logic [3:0]  gear_ki_shift,
    output logic        acquisition_term,
    output logic        release_toggle
);

    // ------------------------------------------------------------------------
    // Encodings
    // ------------------------------------------------------------------------

    localparam logic [2:0] STATE_IDLE    = 3'd0;
    localparam logic [2:0] STATE_BIAS    = 3'd1;
    localparam logic [2:0] STATE_SEARCH  = 3'd2;
    localparam logic [2:0] STATE_ACQUIRE = 3'd3;
    localparam logic [2:0] STATE_MIDDLE  = 3'd4;
    localparam logic [2:0] STATE_FINAL   = 3'd5;
    localparam logic [2:0] STATE_MANUAL  = 3'd6;
    localparam logic [2:0] STATE_ERROR   = 3'd7;

    // Windows counted, so a hold from here on repeats only the judgement
    localparam logic [2:0] SEARCH_DONE   = 3'd7;

    localparam logic [1:0] MODE_PRESET  = 2'd0;
    localparam logic [1:0] MODE_ACQUIRE = 2'd1;
    localparam logic [1:0] MODE_MIDDLE  = 2'd2;
    localparam logic [1:0] MODE_FINAL   = 2'd3;

    typedef enum logic [3:0] {
        STEP_RUN          = 4'd0,
        STEP_APPLY        = 4'd1,
        STEP_APPLY_WAIT   = 4'd2,
        STEP_WINDOW       = 4'd3,
        STEP_CLOSE        = 4'd4,
        STEP_READ         = 4'd5,
        STEP_READ_WAIT    = 4'd6,
        STEP_PRESET       = 4'd7,
        STEP_PRESET_WAIT  = 4'd8,
        STEP_TERM_OFF     = 4'd9,
        STEP_HOLD         = 4'd10,
        STEP_RELEASE      = 4'd11,
        STEP_RELEASE_WAIT = 4'd12,
        STEP_RESUME       = 4'd13,
        STEP_JUDGE        = 4'd14
    } step_t;

    step_t              step;
    logic [2:0]         search_step;
    logic [3:0]         search_code;
    logic [3:0]         next_code;
    logic [15:0]        below_count;
    logic [15:0]        above_count;
    logic               below_seen;
    logic               above_seen;
    logic [11:0]        timer;
    logic [1:0]         fresh;
    logic               reported;
    logic               polling;

    logic               toggle_seen;
    logic               toggle_last;
    logic [6:0]         quiet_ticks;
    logic               alive;

    logic [11:0]        window_ticks;
    logic [15:0]        target;
    logic               below;
    int                 below_error;
    int                 above_error;
    logic               above_kept;
    int                 kept_error;
    logic [3:0]         kept_code;
    int                 error_eighths;
    int                 limit_eighths;
    int                 fine_start;

    // ------------------------------------------------------------------------
    // Loop clock alive
    // ------------------------------------------------------------------------

    jasil_synchroniser toggle_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (loop_toggle),
        .q     (toggle_seen)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            quiet_ticks <= 7'(ALIVE_TICKS);
        end else begin
            toggle_last <= toggle_seen;
            if (toggle_seen != toggle_last)                       quiet_ticks <= '0;
            else if (ref_edge && int'(quiet_ticks) < ALIVE_TICKS) quiet_ticks <= quiet_ticks + 7'd1;
        end
    end

    assign alive           = int'(quiet_ticks) < ALIVE_TICKS;
    assign loop_clock_dead = !alive && state != STATE_IDLE && state != STATE_BIAS;

    // ------------------------------------------------------------------------
    // Search arithmetic
    // ------------------------------------------------------------------------

    // Every window is 512 reference cycles at scale 0, counted in 125 MHz
    // ticks on both sides, so the target equals the length in ticks. A count
    // then resolves 31 MHz, less than the band step, and only a band within
    // one count below the target can read as above it (a count equal to the
    // target). That band is then the last trial rejected, and its own count
    // reads at the target, so it is the band kept.
    assign window_ticks = 12'd256 << window_scale;
    assign target       = 16'(window_ticks);
    assign below        = band_count < target;
    assign next_code    = below ? preset_coarse : search_code;

    // The last trial kept (below) and the last rejected (one band above it)
    // straddle the target, and the nearer is kept, the lower on a tie.
    function automatic int magnitude(input int value);
        return (value < 0) ? -value : value;
    endfunction

    assign below_error = int'(below_count) - int'(target);
    assign above_error = int'(above_count) - int'(target);
    assign above_kept  = above_seen && magnitude(above_error) < magnitude(below_error);
    assign kept_code   = above_kept ? search_code + 4'd1 : search_code;
    assign kept_error  = above_kept ? above_error : below_error;

    // Limit of half a band step and one count, compared in eighths of a
    // count so that the half band is not truncated
    assign error_eighths = magnitude(kept_error) << 3;
    assign limit_eighths = (HALF_BAND_EIGHTHS << window_scale) + 8;
    assign fine_start    = 32 - ((kept_error * FINE_PER_COUNT) >>> window_scale);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= STATE_IDLE;
            step             <= STEP_RUN;
            search_step      <= '0;
            search_code      <= '0;
            below_count      <= '0;
            above_count      <= '0;
            below_seen       <= 1'b0;
            above_seen       <= 1'b0;
            timer            <= '0;
            fresh            <= '0;
            gate             <= 1'b0;
            bias_en          <= 1'b0;
            band_error       <= 1'b0;
            loss_event       <= 1'b0;
            mode             <= MODE_PRESET;
            preset_coarse    <= 4'd8;
            preset_fine      <= 6'd32;
            preset_fraction  <= '0;
            preset_kp        <= '0;
            fraction_hold    <= 1'b0;
            gear_kp          <= '0;
            gear_ki_shift    <= '0;
            acquisition_term <= 1'b0;
            release_toggle   <= 1'b0;
        end else if (ref_edge) begin
            loss_event <= 1'b0;
            if (done && fresh != 2'd3) fresh <= fresh + 2'd1;
            if (timer != '0)           timer <= timer - 12'd1;

            if (!enable) begin
                state            <= STATE_IDLE;
                step             <= STEP_RUN;
                gate             <= 1'b0;
                bias_en          <= 1'b0;
                band_error       <= 1'b0;
                mode             <= MODE_PRESET;
                preset_coarse    <= 4'd8;
                preset_fine      <= 6'd32;
                preset_fraction  <= '0;
                preset_kp        <= '0;
                fraction_hold    <= 1'b0;
                acquisition_term <= 1'b0;

            end else if (hold && step != STEP_HOLD && step != STEP_RELEASE
                         && step != STEP_RELEASE_WAIT && step != STEP_RESUME) begin
                // The reference was away. Windows and gear timing of this
                // domain stood still meanwhile, so they are restarted.
                step  <= STEP_HOLD;
                gate  <= 1'b0;
                timer <= 12'(RESUME_TICKS);

            end else if (state != STATE_IDLE && state != STATE_BIAS && state != STATE_ERROR
                         && state != STATE_MANUAL && !alive) begin
                state   <= STATE_ERROR;
                step    <= STEP_RUN;
                gate    <= 1'b0;
                mode    <= MODE_PRESET;
                if (state == STATE_SEARCH) band_error <= 1'b1;

            end else if (manual && state != STATE_IDLE && state != STATE_BIAS
                         && state != STATE_MANUAL) begin
                state <= STATE_MANUAL;
                step  <= STEP_RUN;
                gate  <= 1'b0;
                mode  <= MODE_PRESET;

            end else begin
                case (step)

                    // ------------------------------------------------------------
                    // Reference loss
                    // ------------------------------------------------------------

                    STEP_HOLD: if (timer == '0) begin
                        release_toggle <= ~release_toggle;
                        step           <= STEP_RELEASE;
                    end

                    STEP_RELEASE: if (!busy) step <= STEP_RELEASE_WAIT;

                    STEP_RELEASE_WAIT: begin
                        if (done)         step <= STEP_RESUME;
                        else if (timeout) step <= STEP_RELEASE;
                    end

                    STEP_RESUME: if (!hold) begin
                        fresh <= '0;
                        case (state)
                            STATE_SEARCH: begin
                                if (search_step == SEARCH_DONE) step <= STEP_JUDGE;
                                else                            step <= STEP_APPLY;
                            end
                            STATE_ACQUIRE, STATE_MIDDLE, STATE_FINAL: begin
                                state            <= STATE_ACQUIRE;
                                step             <= STEP_RUN;
                                mode             <= MODE_ACQUIRE;
                                gear_kp          <= acquire_kp;
                                gear_ki_shift    <= acquire_ki_shift;
                                acquisition_term <= 1'b1;
                            end
                            STATE_BIAS: begin
                                step  <= STEP_RUN;
                                timer <= 12'(BIAS_TICKS);
                            end
                            default: step <= STEP_RUN;
                        endcase
                    end

                    // ------------------------------------------------------------
                    // Band search
                    // ------------------------------------------------------------

                    STEP_APPLY: if (!busy) step <= STEP_APPLY_WAIT;

                    STEP_APPLY_WAIT: begin
                        if (timeout) begin
                            state      <= STATE_ERROR;
                            step       <= STEP_RUN;
                            band_error <= 1'b1;
                        end else if (done) begin
                            gate  <= 1'b1;
                            timer <= window_ticks - 12'd1;
                            step  <= STEP_WINDOW;
                        end
                    end

                    STEP_WINDOW: if (timer == '0) begin
                        gate  <= 1'b0;
                        timer <= 12'd2;
                        step  <= STEP_CLOSE;
                    end

                    STEP_CLOSE: if (timer == '0) step <= STEP_READ;

                    STEP_READ: if (!busy) step <= STEP_READ_WAIT;

                    STEP_READ_WAIT: begin
                        if (timeout) begin
                            state      <= STATE_ERROR;
                            step       <= STEP_RUN;
                            band_error <= 1'b1;
                        end else if (done && window_open) begin
                            step <= STEP_READ;
                        end else if (done) begin
                            search_code <= next_code;

                            // The fifth window's band 0 is the lower of its pair
                            if (below || search_step == 3'd4) begin
                                below_count <= band_count;
                                below_seen  <= 1'b1;
                            end else begin
                                above_count <= band_count;
                                above_seen  <= 1'b1;
                            end

                            // Band 0 is never a trial, so it gets a fifth
                            // window when every trial read above the target.
                            search_step <= search_step + 3'd1;
                            if (search_step < 3'd3) begin
                                preset_coarse <= next_code | (4'b0100 >> search_step);
                                step          <= STEP_APPLY;
                            end else if (search_step == 3'd3 && !below_seen && !below) begin
                                preset_coarse <= 4'd0;
                                step          <= STEP_APPLY;
                            end else begin
                                search_step   <= SEARCH_DONE;
                                step          <= STEP_JUDGE;
                            end
                        end
                    end

                    STEP_JUDGE: begin
                        if (error_eighths > limit_eighths) begin
                            state      <= STATE_ERROR;
                            step       <= STEP_RUN;
                            band_error <= 1'b1;
                        end else begin
                            preset_coarse <= kept_code;
                            preset_fine   <= (fine_start < 0) ? 6'd0
                                           : (fine_start > 63) ? 6'd63
                                           : 6'(fine_start);
                            step          <= STEP_PRESET;
                        end
                    end

                    STEP_PRESET: if (!busy) step <= STEP_PRESET_WAIT;

                    STEP_PRESET_WAIT: begin
                        if (timeout) begin
                            state      <= STATE_ERROR;
                            step       <= STEP_RUN;
                            band_error <= 1'b1;
                        end else if (done) begin
                            state            <= STATE_ACQUIRE;
                            step             <= STEP_RUN;
                            fresh            <= '0;
                            mode             <= MODE_ACQUIRE;
                            gear_kp          <= acquire_kp;
                            gear_ki_shift    <= acquire_ki_shift;
                            acquisition_term <= 1'b1;
                        end
                    end

                    // ------------------------------------------------------------
                    // Gears
                    // ------------------------------------------------------------

                    STEP_TERM_OFF: if (fresh == 2'd3 && settled) begin
                        state         <= STATE_MIDDLE;
                        step          <= STEP_RUN;
                        fresh         <= '0;
                        mode          <= MODE_MIDDLE;
                        gear_kp       <= middle_kp;
                        gear_ki_shift <= middle_ki_shift;
                    end

                    default: case (state)
                        STATE_IDLE: begin
                            bias_en <= 1'b1;
                            timer   <= 12'(BIAS_TICKS);
                            state   <= STATE_BIAS;
                        end

                        STATE_BIAS: if (timer == '0) begin
                            fresh <= '0;
                            if (manual) begin
                                state <= STATE_MANUAL;
                            end else begin
                                state         <= STATE_SEARCH;
                                step          <= STEP_APPLY;
                                search_step   <= '0;
                                search_code   <= '0;
                                below_seen    <= 1'b0;
                                above_seen    <= 1'b0;
                                preset_coarse <= 4'b1000;
                                preset_fine   <= 6'd32;
                            end
                        end

                        STATE_MANUAL: if (!manual) begin
                            state            <= STATE_SEARCH;
                            band_error       <= 1'b0;
                            step             <= STEP_APPLY;
                            search_step      <= '0;
                            search_code      <= '0;
                            below_seen       <= 1'b0;
                            above_seen       <= 1'b0;
                            preset_coarse    <= 4'b1000;
                            preset_fine      <= 6'd32;
                            preset_fraction  <= '0;
                            preset_kp        <= '0;
                            fraction_hold    <= 1'b0;
                        end else begin
                            preset_coarse    <= override_coarse;
                            preset_fine      <= override_fine;
                            preset_fraction  <= override_fraction;
                            preset_kp        <= override_kp;
                            fraction_hold    <= override_fraction_hold;
                        end

                        STATE_ACQUIRE: if (fresh == 2'd3 && settled) begin
                            acquisition_term <= 1'b0;
                            fresh            <= '0;
                            step             <= STEP_TERM_OFF;
                        end

                        STATE_MIDDLE, STATE_FINAL: begin
                            if (fresh == 2'd3 && lost) begin
                                loss_event       <= 1'b1;
                                state            <= STATE_ACQUIRE;
                                fresh            <= '0;
                                mode             <= MODE_ACQUIRE;
                                gear_kp          <= acquire_kp;
                                gear_ki_shift    <= acquire_ki_shift;
                                acquisition_term <= 1'b1;
                            end else if (state == STATE_MIDDLE && fresh == 2'd3 && settled) begin
                                state         <= STATE_FINAL;
                                fresh         <= '0;
                                mode          <= MODE_FINAL;
                                gear_kp       <= final_kp;
                                gear_ki_shift <= final_ki_shift;
                            end
                        end

                        default: ;
                    endcase
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Handshake requests and flags
    // ------------------------------------------------------------------------

    // Gears and idle states poll the loop continuously; the search and the
    // hold release start one exchange at a time so that each reply is known
    // to follow the command or window it answers.
    assign polling  = (step == STEP_RUN) || (step == STEP_TERM_OFF);
    assign reported = (fresh == 2'd3);
    assign start    = polling
                   || ((step == STEP_APPLY || step == STEP_READ || step == STEP_PRESET
                        || step == STEP_RELEASE) && !busy);
    assign locked   = (state == STATE_FINAL) && (step == STEP_RUN) && reported && loop_locked && !hold;

endmodule
