// ==============================================================================
// jasil_registers.sv  APB3 register block on pclk
// ==============================================================================

`timescale 1ns / 1ps

module jasil_registers (
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    input  logic [19:0] status_word,

    output logic        enable,
    output logic        hold_enable,
    output logic        manual,
    output logic [4:0]  acquire_kp,
    output logic [3:0]  acquire_ki_shift,
    output logic [4:0]  middle_kp,
    output logic [3:0]  middle_ki_shift,
    output logic [4:0]  final_kp,
    output logic [3:0]  final_ki_shift,
    output logic [1:0]  window_scale,
    output logic [1:0]  lock_scale,
    output logic [15:0] fraction,
    output logic [3:0]  override_coarse,
    output logic [5:0]  override_fine,
    output logic        override_fraction_hold,
    output logic [4:0]  override_kp,
    output logic        lol_clear_toggle
);

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDRESS_CTRL       = 4'd0;
    localparam logic [3:0] ADDRESS_STATUS     = 4'd1;
    localparam logic [3:0] ADDRESS_CODES      = 4'd2;
    localparam logic [3:0] ADDRESS_FRACTION   = 4'd3;
    localparam logic [3:0] ADDRESS_GEAR_ACQ   = 4'd4;
    localparam logic [3:0] ADDRESS_GEAR_MID   = 4'd5;
    localparam logic [3:0] ADDRESS_GEAR_FINAL = 4'd6;
    localparam logic [3:0] ADDRESS_SEARCH     = 4'd7;
    localparam logic [3:0] ADDRESS_OVERRIDE   = 4'd8;

    localparam int LOL_BIT = 4;

    logic       write;
    logic [9:0] status_flags;
    logic [3:0] status_coarse;
    logic [5:0] status_fine;

    assign write  = psel && penable && pwrite;
    assign pready = 1'b1;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            enable                 <= 1'b1;
            hold_enable            <= 1'b1;
            manual                 <= 1'b0;
            acquire_kp             <= 5'd31;
            acquire_ki_shift       <= 4'd6;
            middle_kp              <= 5'd8;
            middle_ki_shift        <= 4'd10;
            final_kp               <= 5'd3;
            final_ki_shift         <= 4'd14;
            window_scale           <= 2'd0;
            lock_scale             <= 2'd0;
            fraction               <= 16'd0;
            override_coarse        <= 4'd8;
            override_fine          <= 6'd32;
            override_fraction_hold <= 1'b0;
            override_kp            <= 5'd0;
            lol_clear_toggle       <= 1'b0;
        end else if (write) begin
            case (paddr)
                ADDRESS_CTRL:       {manual, hold_enable, enable} <= pwdata[2:0];
                ADDRESS_STATUS:     if (pwdata[LOL_BIT]) lol_clear_toggle <= ~lol_clear_toggle;
                ADDRESS_FRACTION:   fraction <= pwdata;
                ADDRESS_GEAR_ACQ:   {acquire_ki_shift, acquire_kp} <= pwdata[8:0];
                ADDRESS_GEAR_MID:   {middle_ki_shift, middle_kp}   <= pwdata[8:0];
                ADDRESS_GEAR_FINAL: {final_ki_shift, final_kp}     <= pwdata[8:0];
                ADDRESS_SEARCH:     {lock_scale, window_scale}     <= {pwdata[5:4], pwdata[1:0]};
                ADDRESS_OVERRIDE:   {override_kp, override_fraction_hold, override_fine,
                                     override_coarse} <= pwdata;
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    assign {status_flags, status_coarse, status_fine} = status_word;

    always_comb begin
        case (paddr)
            ADDRESS_CTRL:       prdata = {13'd0, manual, hold_enable, enable};
            ADDRESS_STATUS:     prdata = {6'd0, status_flags};
            ADDRESS_CODES:      prdata = {6'd0, status_fine, status_coarse};
            ADDRESS_FRACTION:   prdata = fraction;
            ADDRESS_GEAR_ACQ:   prdata = {7'd0, acquire_ki_shift, acquire_kp};
            ADDRESS_GEAR_MID:   prdata = {7'd0, middle_ki_shift, middle_kp};
            ADDRESS_GEAR_FINAL: prdata = {7'd0, final_ki_shift, final_kp};
            ADDRESS_SEARCH:     prdata = {10'd0, lock_scale, 2'd0, window_scale};
            ADDRESS_OVERRIDE:   prdata = {override_kp, override_fraction_hold, override_fine,
                                          override_coarse};
            default:            prdata = 16'd0;
        endcase
    end

endmodule
