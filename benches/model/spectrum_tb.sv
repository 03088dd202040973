// =============================================================================
// spectrum_tb.sv    long 200 Hz record of the model at m = 0.5
// =============================================================================

`timescale 1ns / 1ps

// The parameters of the model come from model_params.svh (defparam lines) in
// the include path. +samples=FILE names the record, written every 50 us over
// 200 periods of the tone after 20 ms of settling.
module spectrum_tb;

    localparam real PI        = 3.14159265358979;
    localparam real PERIOD_NS = 1.0e9 / 32768.0;
    localparam real QUIESCENT = 20.0e-9;
    localparam real DEPTH     = 0.5;
    localparam real TONE      = 200.0;
    localparam real STEP_NS   = 2000.0;
    localparam int  DECIMATE  = 25;

    real        inp = QUIESCENT;
    real        inn = QUIESCENT;
    real        outp;
    real        outn;
    real        idd;
    logic       clk  = 1'b0;
    logic       pd   = 1'b1;
    logic [2:0] trim = 3'd4;
    logic       ready;

    ilinlog_biquad_model #(.STEP_NS(STEP_NS)) model (
        .inp   (inp),
        .inn   (inn),
        .outp  (outp),
        .outn  (outn),
        .clk   (clk),
        .pd    (pd),
        .trim  (trim),
        .ready (ready),
        .idd   (idd)
    );

    `include "model_params.svh"

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Wake-up, rest level and record
    // -------------------------------------------------------------------------

    string  path;
    integer file, n, settle, record;
    real    phase, rest, common, shift;

    initial begin
        if (!$value$plusargs("samples=%s", path)) $fatal(1, "error: no +samples=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "error: cannot write %s", path);

        #(100.0e3 + STEP_NS / 2.0) pd = 1'b0;
        fork
            wait (ready === 1'b1);
            #5.0e6;
        join_any
        if (ready !== 1'b1) $fatal(1, "error: READY did not rise within 5 ms");
        #5.0e6;

        // rest level of the output common mode, 0.5 ms before the tone
        rest = 0.0;
        repeat (250) begin
            #(STEP_NS);
            rest = rest + (outp + outn) / 2.0 / 250.0;
        end

        settle = $rtoi(4.0e9 / TONE / STEP_NS + 0.5);
        record = $rtoi(200.0e9 / TONE / STEP_NS + 0.5);
        shift  = 0.0;
        for (n = 0; n < settle + record; n++) begin
            phase = 2.0 * PI * TONE * n * STEP_NS * 1.0e-9;
            inp   = QUIESCENT * (1.0 + DEPTH * $sin(phase));
            inn   = QUIESCENT * (1.0 - DEPTH * $sin(phase));
            #(STEP_NS);
            if (n >= settle) begin
                common = (outp + outn) / 2.0;
                if ($abs(common - rest) > shift) shift = $abs(common - rest);
                if ((n - settle) % DECIMATE == 0)
                    $fdisplay(file, "%.9e %.9e", (n - settle) * STEP_NS * 1.0e-9, outp - outn);
            end
        end
        $fclose(file);

        $display("cm_rest_na = %.4f", rest * 1.0e9);
        $display("cm_shift_pct = %.6f", shift / rest * 100.0);
        $finish;
    end

endmodule
