// =============================================================================
// wake_sequencer.sv    power-down release and wake-up sequencing
// =============================================================================

`timescale 1ns / 1ps

module wake_sequencer #(
    parameter int BIAS_CYCLES      = 12,
    parameter int PRECHARGE_CYCLES = 8,
    parameter int FAST_CYCLES      = 15,
    parameter int SETTLE_CYCLES    = 42
) (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic pre,
    output logic fast,
    output logic ready
);

    // -------------------------------------------------------------------------
    // Release synchroniser
    // -------------------------------------------------------------------------

    logic release_meta;
    logic released;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            release_meta <= 1'b0;
            released     <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            released     <= release_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Phase counter
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {
        BIAS      = 2'd0,
        PRECHARGE = 2'd1,
        SETTLE    = 2'd2,
        DONE      = 2'd3
    } phase_t;

    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

    phase_t                phase;
    phase_t                phase_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic [COUNT_BITS-1:0] length;

    always_comb begin
        case (phase)
            BIAS:      length = COUNT_BITS'(BIAS_CYCLES);
            PRECHARGE: length = COUNT_BITS'(PRECHARGE_CYCLES);
            default:   length = COUNT_BITS'(SETTLE_CYCLES);
        endcase

        phase_next = phase;
        count_next = count;
        if (released && phase != DONE) begin
            if (count == length - 1'b1) begin
                phase_next = phase_t'(phase + 2'd1);
                count_next = '0;
            end else begin
                count_next = count + 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Registered state and controls
    // -------------------------------------------------------------------------

    // Controls are registered from the next state so that every output
    // leaves a flip-flop and never glitches into the analog blocks.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            phase   <= BIAS;
            count   <= '0;
            bias_en <= 1'b0;
            pre     <= 1'b0;
            fast    <= 1'b0;
            ready   <= 1'b0;
        end else begin
            phase   <= phase_next;
            count   <= count_next;
            bias_en <= release_meta;
            pre     <= phase_next == PRECHARGE;
            fast    <= phase_next == SETTLE && count_next < COUNT_BITS'(FAST_CYCLES);
            ready   <= phase_next == DONE;
        end
    end

endmodule
