// ==============================================================================
// jasil_handshake.sv  Hold-until-acknowledged word exchange with timeout
// ==============================================================================

`timescale 1ns / 1ps

module jasil_handshake #(
    parameter int                       REQUEST_WIDTH = 8,
    parameter int                       REPLY_WIDTH   = 8,
    parameter logic [REQUEST_WIDTH-1:0] REQUEST_RESET = '0,
    parameter logic [REPLY_WIDTH-1:0]   REPLY_RESET   = '0,
    parameter int                       TIMEOUT_TICKS = 512
) (
    input  logic                     ref_clk,
    input  logic                     ref_rst_n,
    input  logic                     ref_edge,
    input  logic                     start,
    input  logic [REQUEST_WIDTH-1:0] request_word,
    output logic                     busy,
    output logic                     done,
    output logic                     timeout,
    output logic [REPLY_WIDTH-1:0]   reply_word,

    input  logic                     far_clk,
    input  logic                     far_rst_n,
    input  logic [REPLY_WIDTH-1:0]   far_reply_word,
    output logic [REQUEST_WIDTH-1:0] far_request_word
);

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        CLEAR   = 2'd1,
        REQUEST = 2'd2,
        RELEASE = 2'd3
    } phase_t;

    phase_t                   phase;
    logic                     request;
    logic                     acknowledge;
    logic                     request_seen;
    logic                     acknowledge_seen;
    logic [REQUEST_WIDTH-1:0] request_held;
    logic [REPLY_WIDTH-1:0]   reply_held;
    logic [9:0]               waited;

    // ------------------------------------------------------------------------
    // Reference side
    // ------------------------------------------------------------------------

    jasil_synchroniser acknowledge_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_seen)
    );

    // The request word is held from the request's rise until the
    // acknowledge has been seen, so the far side reads it settled.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            phase        <= IDLE;
            request      <= 1'b0;
            request_held <= REQUEST_RESET;
            reply_word   <= REPLY_RESET;
            waited       <= '0;
            done         <= 1'b0;
            timeout      <= 1'b0;
        end else if (ref_edge) begin
            done    <= 1'b0;
            timeout <= 1'b0;
            waited  <= (phase == IDLE) ? '0 : waited + 10'd1;

            if (phase != IDLE && int'(waited) == TIMEOUT_TICKS - 1) begin
                phase   <= IDLE;
                request <= 1'b0;
                timeout <= 1'b1;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        request_held <= request_word;
                        phase        <= CLEAR;
                    end
                    CLEAR: if (!acknowledge_seen) begin
                        request <= 1'b1;
                        phase   <= REQUEST;
                        waited  <= '0;
                    end
                    REQUEST: if (acknowledge_seen) begin
                        reply_word <= reply_held;
                        request    <= 1'b0;
                        phase      <= RELEASE;
                        waited     <= '0;
                    end
                    RELEASE: if (!acknowledge_seen) begin
                        done  <= 1'b1;
                        phase <= IDLE;
                    end
                endcase
            end
        end
    end

    assign busy = (phase != IDLE);

    // ------------------------------------------------------------------------
    // Far side
    // ------------------------------------------------------------------------

    jasil_synchroniser request_sync (
        .clk   (far_clk),
        .rst_n (far_rst_n),
        .d     (request),
        .q     (request_seen)
    );

    always_ff @(posedge far_clk or negedge far_rst_n) begin
        if (!far_rst_n) begin
            acknowledge      <= 1'b0;
            reply_held       <= REPLY_RESET;
            far_request_word <= REQUEST_RESET;
        end else if (request_seen && !acknowledge) begin
            acknowledge      <= 1'b1;
            reply_held       <= far_reply_word;
            far_request_word <= request_held;
        end else if (!request_seen) begin
            acknowledge <= 1'b0;
        end
    end

endmodule
