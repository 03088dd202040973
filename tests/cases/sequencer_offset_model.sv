// =============================================================================
// sequencer_offset_model.sv    model whose outputs settle just after READY
// =============================================================================

`timescale 1ns / 1ps

// Each output is its input plus a fixed offset until 10 us after READY rises,
// so the bench must read exactly that offset as the error at READY. The
// test puts the offsets in place of OFFSET_P and OFFSET_N.
module ilinlog_biquad_model (
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    input  logic       clk,
    input  logic       pd,
    input  logic [2:0] trim,
    output logic       ready,
    output real        idd
);

    logic bias_en;
    logic pre;
    logic fast;
    logic settled = 1'b0;

    wake_sequencer sequencer (
        .clk     (clk),
        .pd      (pd),
        .bias_en (bias_en),
        .pre     (pre),
        .fast    (fast),
        .ready   (ready)
    );

    always @(ready) settled <= #10000 ready;

    assign outp = settled === 1'b1 ? inp : inp + OFFSET_P;
    assign outn = settled === 1'b1 ? inn : inn + OFFSET_N;
    assign idd  = bias_en === 1'b1 ? 0.8e-6 : 1.0e-9;

endmodule
