// ==============================================================================
// jasil_cosim.sv  Loop logic packed for ngspice d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// The Icarus shim of d_cosim carries at most 32 bits in one port, so the
// inputs and outputs are split into vectors of 32 bits or fewer. d_cosim
// numbers the bits of every port msb first, in the order of declaration.
// A deck that must start at other codes builds its own image with iverilog -P
// on the reset parameters.
module jasil_cosim #(
    parameter logic [3:0]  RESET_COARSE   = 4'd8,
    parameter logic [4:0]  RESET_KP       = 5'd0,
    parameter logic [5:0]  RESET_FINE     = 6'd32,
    parameter logic [15:0] RESET_FRACTION = 16'd0
) (
    input  logic [28:0] control_in,
    input  logic [15:0] fraction_in,
    output logic [18:0] control_out,
    output logic [31:0] fine_high,
    output logic [31:0] fine_low,
    output logic [21:0] integral
);

    logic        rst_n;
    logic        fb;
    logic        dec;
    logic        manual;
    logic        ovr_frac_hold;
    logic [3:0]  ovr_coarse;
    logic [5:0]  ovr_fine;
    logic [4:0]  ovr_kp;
    logic [4:0]  gear_kp;
    logic [3:0]  gear_ki_shift;
    logic [3:0]  coarse;
    logic [4:0]  kp;
    logic [63:0] fine;
    logic [7:0]  frac;
    logic        load;
    logic        sdm_rst_b;

    // Input unpacking
    assign {rst_n, fb, dec, manual, ovr_frac_hold,
            ovr_coarse, ovr_fine, ovr_kp, gear_kp, gear_ki_shift} = control_in;

    jasil_loop #(
        .RESET_COARSE   (RESET_COARSE),
        .RESET_KP       (RESET_KP),
        .RESET_FINE     (RESET_FINE),
        .RESET_FRACTION (RESET_FRACTION)
    ) loop (
        .fb            (fb),
        .rst_n         (rst_n),
        .dec           (dec),
        .manual        (manual),
        .ovr_coarse    (ovr_coarse),
        .ovr_fine      (ovr_fine),
        .ovr_frac      (fraction_in),
        .ovr_frac_hold (ovr_frac_hold),
        .ovr_kp        (ovr_kp),
        .gear_kp       (gear_kp),
        .gear_ki_shift (gear_ki_shift),
        .coarse        (coarse),
        .kp            (kp),
        .fine          (fine),
        .frac          (frac),
        .load          (load),
        .sdm_rst_b     (sdm_rst_b)
    );

    // Output packing
    assign control_out = {coarse, kp, frac, load, sdm_rst_b};
    assign fine_high   = fine[63:32];
    assign fine_low    = fine[31:0];

    // Integral word for the settling bench
    // It is read through the hierarchy, so the loop's own ports stay those of
    // the synthesised logic.
    assign integral    = loop.integrator.word;

endmodule
