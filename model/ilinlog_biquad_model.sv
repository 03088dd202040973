// =============================================================================
// ilinlog_biquad_model.sv    timed real-number model of the filter
// =============================================================================

`timescale 1ns / 1ps

// Every state is the current of one unit device on its state node, so each
// log-domain integrator reads in its translinear form,
//   (C n U_T / I0) dX/dt = sum of weighted currents,
// which is linear in the states. The defaults are typical-corner values.
module ilinlog_biquad_model #(
    // trimmed unit I0 = I0_MID (1 + TRIM_STEP (code - 4)), FAST_GAIN times it in fast
    parameter real I0_MID          = 8.3e-9,
    parameter real TRIM_STEP       = 0.0833,
    parameter real FAST_GAIN       = 2.0,
    parameter real I_FIXED         = 13.2e-9,
    parameter real BIAS_TAU        = 30.0e-6,

    // integrators
    parameter real C_NUT_A         = 1.39e-12,
    parameter real C_NUT_Y         = 1.39e-12,
    parameter real FEEDBACK        = 1.0,
    parameter real LEAK            = 0.005,
    parameter real DAMPING         = 1.4142,
    parameter real INJECT          = 0.4142,
    parameter real CM_GAIN         = 1.0,

    // common-mode loop
    parameter real CMFB_50HZ_DB    = 44.0,

    // wake-up and supply
    parameter real PRECHARGE_RATIO = 0.987,
    parameter real IDD_ACTIVE      = 0.81e-6,
    parameter real IDD_FAST        = 0.20e-6,
    parameter real IDD_PRECHARGE   = 0.60e-6,
    parameter real IDD_POWERDOWN   = 1.0e-9,

    // integration step, ns
    parameter real STEP_NS         = 1000.0
) (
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

    localparam real PI       = 3.14159265358979;
    localparam real DT       = STEP_NS * 1.0e-9;
    localparam real CMFB_W   = 2.0 * PI * 50.0 * 10.0 ** (CMFB_50HZ_DB / 20.0);
    localparam real BIAS_MIX = 1.0 - $exp(-DT / BIAS_TAU);

    // -------------------------------------------------------------------------
    // Wake-up sequencer
    // -------------------------------------------------------------------------

    logic bias_en;
    logic pre;
    logic fast;

    wake_sequencer sequencer (
        .clk     (clk),
        .pd      (pd),
        .bias_en (bias_en),
        .pre     (pre),
        .fast    (fast),
        .ready   (ready)
    );

    // -------------------------------------------------------------------------
    // Bias lines
    // -------------------------------------------------------------------------

    real i_trim  = 0.0;
    real i_fixed = 0.0;

    function automatic real trimmed_unit(input logic [2:0] code, input logic fast_on);
        real unit;
        unit = I0_MID * (1.0 + TRIM_STEP * ($itor(code) - 4.0));
        return fast_on === 1'b1 ? FAST_GAIN * unit : unit;
    endfunction

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------

    real a_p    = 0.0;
    real a_n    = 0.0;
    real y_p    = 0.0;
    real y_n    = 0.0;
    real i_corr = 0.0;

    // Compressor: class-A input plus two fixed units, less the correction
    // current of the common-mode loop. No diode carries a negative current.
    function automatic real compressed(input real i_in, input real corr);
        real u;
        u = (i_in > 0.0 ? i_in : 0.0) + 2.0 * i_fixed - corr;
        return u > 0.0 ? u : 0.0;
    endfunction

    task automatic slopes(
        input  real ap, an, yp, yn, corr,
        output real dap, dan, dyp, dyn, dcorr
    );
        real up, un, rate_a, rate_y, inject;
        up     = compressed(inp, corr);
        un     = compressed(inn, corr);
        rate_a = i_trim / C_NUT_A;
        rate_y = i_trim / C_NUT_Y;
        inject = INJECT * 2.0 * i_fixed;

        // integrator 1: input, crossed feedback, E- self and cross terms, leak
        dap = rate_a * (up + FEEDBACK * yn - (ap + an) / (2.0 * CM_GAIN) - LEAK * (ap - an) / 2.0);
        dan = rate_a * (un + FEEDBACK * yp - (ap + an) / (2.0 * CM_GAIN) - LEAK * (an - ap) / 2.0);

        // integrator 2: input, injection, E- self and cross terms, damping
        dyp = rate_y * (ap + inject - (yp + yn) / 2.0 - DAMPING * yp);
        dyn = rate_y * (an + inject - (yp + yn) / 2.0 - DAMPING * yn);

        // common-mode loop, an integrator that holds U at two fixed units
        dcorr = bias_en === 1'b1 ? CMFB_W * ((up + un) / 2.0 - 2.0 * i_fixed) : 0.0;
    endtask

    // -------------------------------------------------------------------------
    // Time step
    // -------------------------------------------------------------------------

    real k1 [5];
    real k2 [5];
    real k3 [5];
    real k4 [5];

    always #(STEP_NS) begin
        if (bias_en === 1'b1) begin
            i_trim  = i_trim + (trimmed_unit(trim, fast) - i_trim) * BIAS_MIX;
            i_fixed = i_fixed + (I_FIXED - i_fixed) * BIAS_MIX;
        end else begin
            i_trim  = 0.0;
            i_fixed = 0.0;
        end

        if (bias_en !== 1'b1) begin
            a_p    = 0.0;
            a_n    = 0.0;
            y_p    = 0.0;
            y_n    = 0.0;
            i_corr = 0.0;
        end else if (pre === 1'b1) begin
            // precharge to the replica levels A = 2U and Y = U
            a_p    = PRECHARGE_RATIO * 4.0 * i_fixed;
            a_n    = a_p;
            y_p    = PRECHARGE_RATIO * 2.0 * i_fixed;
            y_n    = y_p;
            slopes(a_p, a_n, y_p, y_n, i_corr, k1[0], k1[1], k1[2], k1[3], k1[4]);
            i_corr = i_corr + DT * k1[4];
        end else begin
            // fourth-order Runge-Kutta, inputs held over the step
            slopes(a_p, a_n, y_p, y_n, i_corr, k1[0], k1[1], k1[2], k1[3], k1[4]);
            slopes(a_p + DT / 2.0 * k1[0], a_n + DT / 2.0 * k1[1], y_p + DT / 2.0 * k1[2],
                   y_n + DT / 2.0 * k1[3], i_corr + DT / 2.0 * k1[4],
                   k2[0], k2[1], k2[2], k2[3], k2[4]);
            slopes(a_p + DT / 2.0 * k2[0], a_n + DT / 2.0 * k2[1], y_p + DT / 2.0 * k2[2],
                   y_n + DT / 2.0 * k2[3], i_corr + DT / 2.0 * k2[4],
                   k3[0], k3[1], k3[2], k3[3], k3[4]);
            slopes(a_p + DT * k3[0], a_n + DT * k3[1], y_p + DT * k3[2],
                   y_n + DT * k3[3], i_corr + DT * k3[4],
                   k4[0], k4[1], k4[2], k4[3], k4[4]);
            a_p    = a_p + DT / 6.0 * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + k4[0]);
            a_n    = a_n + DT / 6.0 * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + k4[1]);
            y_p    = y_p + DT / 6.0 * (k1[2] + 2.0 * k2[2] + 2.0 * k3[2] + k4[2]);
            y_n    = y_n + DT / 6.0 * (k1[3] + 2.0 * k2[3] + 2.0 * k3[3] + k4[3]);
            i_corr = i_corr + DT / 6.0 * (k1[4] + 2.0 * k2[4] + 2.0 * k3[4] + k4[4]);
        end

        // A unit device carries no negative current, and the correction
        // stacks only sink.
        if (a_p < 0.0) a_p = 0.0;
        if (a_n < 0.0) a_n = 0.0;
        if (y_p < 0.0) y_p = 0.0;
        if (y_n < 0.0) y_n = 0.0;
        if (i_corr < 0.0) i_corr = 0.0;

        // expander and supply
        outp = y_p;
        outn = y_n;
        idd  = IDD_POWERDOWN
             + (bias_en === 1'b1 ? (IDD_ACTIVE - IDD_POWERDOWN) * i_fixed / I_FIXED : 0.0)
             + (fast === 1'b1 ? IDD_FAST : 0.0)
             + (pre === 1'b1 ? IDD_PRECHARGE : 0.0);
    end

endmodule
