// ==============================================================================
// jasil_loop.sv  Loop-domain logic on the divided clock
// ==============================================================================

`timescale 1ns / 1ps

module jasil_loop #(
    parameter logic [3:0]  RESET_COARSE   = 4'd8,
    parameter logic [4:0]  RESET_KP       = 5'd0,
    parameter logic [5:0]  RESET_FINE     = 6'd32,
    parameter logic [15:0] RESET_FRACTION = 16'd0
) (
    input  logic        fb,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        manual,
    input  logic [3:0]  ovr_coarse,
    input  logic [5:0]  ovr_fine,
    input  logic [15:0] ovr_frac,
    input  logic        ovr_frac_hold,
    input  logic [4:0]  ovr_kp,
    input  logic [4:0]  gear_kp,
    input  logic [3:0]  gear_ki_shift,
    input  logic        hold        = 1'b0,
    input  logic        acquisition = 1'b0,
    input  logic        aid_raise   = 1'b0,
    input  logic        aid_lower   = 1'b0,
    output logic [3:0]  coarse,
    output logic [4:0]  kp,
    output logic [63:0] fine,
    output logic [7:0]  frac,
    output logic        load,
    output logic        sdm_rst_b
);

    logic        rst_loop_n;
    logic        loop_edge;
    logic        midway_edge;
    logic [1:0]  decisions;
    logic [1:0]  pair;
    logic        step_edge;
    logic [5:0]  fine_count;
    logic [5:0]  fine_shown;
    logic signed [2:0] term;
    logic [7:0]  fraction_top;

    // ------------------------------------------------------------------------
    // Reset and loop clock
    // ------------------------------------------------------------------------

    jasil_reset_sync reset_sync (
        .clk        (fb),
        .rst_n      (rst_n),
        .rst_sync_n (rst_loop_n)
    );

    jasil_loop_timing timing (
        .fb          (fb),
        .rst_n       (rst_loop_n),
        .loop_edge   (loop_edge),
        .midway_edge (midway_edge),
        .load        (load)
    );

    // Modulator released at the first loop-clock edge
    always_ff @(posedge fb or negedge rst_loop_n) begin
        if (!rst_loop_n)    sdm_rst_b <= 1'b0;
        else if (loop_edge) sdm_rst_b <= 1'b1;
    end

    // ------------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------------

    jasil_deserialiser deserialiser (
        .fb        (fb),
        .rst_n     (rst_loop_n),
        .dec       (dec),
        .decisions (decisions)
    );

    // Count aid
    // A count difference of two or more overrides the pair, so a slipping
    // loop is pulled back whatever the detector says.
    assign pair = aid_lower ? 2'b00
                : aid_raise ? 2'b11
                : decisions;

    assign step_edge = loop_edge && !hold;

    jasil_integrator #(
        .RESET_WORD ({RESET_FINE, RESET_FRACTION})
    ) integrator (
        .fb          (fb),
        .rst_n       (rst_loop_n),
        .loop_edge   (loop_edge),
        .decisions   (pair),
        .ki_shift    (gear_ki_shift),
        .preset      (manual && !hold),
        .preset_word ({ovr_fine, ovr_frac}),
        .hold        (ovr_frac_hold || hold),
        .fine_count    (fine_count),
        .fraction_top  (fraction_top)
    );

    // Acquisition term
    // Each decision of the pair moves the shown fine word by two units until
    // the next pair arrives. The integral word itself is not touched.
    always_ff @(posedge fb or negedge rst_loop_n) begin
        if (!rst_loop_n)    term <= 3'sd0;
        else if (step_edge) term <= !acquisition   ? 3'sd0
                                  : (pair == 2'b11) ? 3'sd2
                                  : (pair == 2'b00) ? -3'sd2
                                  : 3'sd0;
    end

    always_comb begin
        int shown;
        shown = int'(fine_count) + 2 * int'(term);
        if (shown < 0)       fine_shown = 6'd0;
        else if (shown > 63) fine_shown = 6'd63;
        else                 fine_shown = 6'(shown);
    end

    jasil_thermometer #(
        .RESET_COUNT (RESET_FINE)
    ) thermometer (
        .fb          (fb),
        .rst_n       (rst_loop_n),
        .midway_edge (midway_edge),
        .count       (fine_shown),
        .fine        (fine)
    );

    // ------------------------------------------------------------------------
    // Fraction to the modulator
    // ------------------------------------------------------------------------

    // The register takes the value that the accumulator takes at the same
    // edge, so sdm1 loads the fraction of the word that the thermometer shows.
    jasil_fraction_feed fraction_feed (
        .fb        (fb),
        .rst_n     (rst_loop_n),
        .loop_edge (step_edge),
        .fraction  (fraction_top),
        .frac      (frac)
    );

    // ------------------------------------------------------------------------
    // Coarse band and proportional gain
    // ------------------------------------------------------------------------

    always_ff @(posedge fb or negedge rst_loop_n) begin
        if (!rst_loop_n) begin
            coarse <= RESET_COARSE;
            kp     <= RESET_KP;
        end else if (step_edge) begin
            if (manual) coarse <= ovr_coarse;
            kp <= manual ? ovr_kp : gear_kp;
        end
    end

endmodule
