// =============================================================================
// sequencer_tb.sv    self-checking bench of the sequencer in the model
// =============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    // -------------------------------------------------------------------------
    // Limits and timing
    // -------------------------------------------------------------------------

    localparam real PERIOD_NS      = 30517.578;
    localparam real QUIESCENT_A    = 20e-9;
    localparam real FULL_SCALE_A   = 20e-9;
    localparam real ERROR_PCT      = 1.0;
    localparam real POWERDOWN_A    = 20e-9;
    localparam real FINAL_AFTER_NS = 2e6;
    localparam real STOP_NS        = 3e6;
    localparam int  SYNC_STAGES    = 2;

    // -------------------------------------------------------------------------
    // Clock, pins and model
    // -------------------------------------------------------------------------

    logic       clock_phase = 1'b0;
    logic       clock_on    = 1'b0;
    logic       clk;
    logic       pd;
    logic [2:0] trim = 3'b100;
    real        inp  = QUIESCENT_A;
    real        inn  = QUIESCENT_A;
    real        outp;
    real        outn;
    real        idd;
    logic       ready;

    always #(PERIOD_NS / 2) clock_phase = ~clock_phase;

    // The clock is only ever stopped or started in its low half, so gating
    // it gives no short pulse.
    assign clk = clock_phase & clock_on;

    ilinlog_biquad_model dut (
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

    wire       bias_en  = dut.sequencer.bias_en;
    wire       pre      = dut.sequencer.pre;
    wire       fast     = dut.sequencer.fast;
    wire [3:0] controls = {bias_en, pre, fast, dut.sequencer.ready};

    // -------------------------------------------------------------------------
    // Phase edges, counted in clock edges from PD release
    // -------------------------------------------------------------------------

    int pre_rise;
    int fast_rise;
    int fast_fall;
    int ready_rise;

    initial begin
        pre_rise   = SYNC_STAGES + dut.sequencer.BIAS_CYCLES;
        fast_rise  = pre_rise + dut.sequencer.PRECHARGE_CYCLES;
        fast_fall  = fast_rise + dut.sequencer.FAST_CYCLES;
        ready_rise = fast_rise + dut.sequencer.SETTLE_CYCLES;
    end

    function automatic logic [3:0] expected(input int count);
        expected = {count >= SYNC_STAGES,
                    count >= pre_rise && count < fast_rise,
                    count >= fast_rise && count < fast_fall,
                    count >= ready_rise};
    endfunction

    function automatic string control_name(input int i);
        case (i)
            3:       control_name = "bias_en";
            2:       control_name = "pre";
            1:       control_name = "fast";
            default: control_name = "ready";
        endcase
    endfunction

    int edge_count = 0;
    always @(posedge clk) edge_count++;

    // -------------------------------------------------------------------------
    // Failure count
    // -------------------------------------------------------------------------

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // Each test reports the first wrong edge of each control once
    string      test_name;
    int         first_wrong [4];
    logic [3:0] wrong_value;
    int         ready_port_wrong;

    task automatic begin_test(input string name);
        test_name = name;
        for (int i = 0; i < 4; i++) first_wrong[i] = -1;
        ready_port_wrong = -1;
    endtask

    task automatic compare_controls();
        logic [3:0] want;
        want = expected(edge_count);
        for (int i = 0; i < 4; i++)
            if (controls[i] !== want[i] && first_wrong[i] < 0) begin
                first_wrong[i] = edge_count;
                wrong_value[i] = controls[i];
            end
        if (ready !== controls[0] && ready_port_wrong < 0)
            ready_port_wrong = edge_count;
    endtask

    task automatic end_test();
        logic [3:0] want;
        for (int i = 3; i >= 0; i--)
            if (first_wrong[i] >= 0) begin
                want = expected(first_wrong[i]);
                fail($sformatf("%s: %s is %b at edge %0d after release, expected %b",
                               test_name, control_name(i), wrong_value[i], first_wrong[i],
                               want[i]));
            end
        if (ready_port_wrong >= 0)
            fail($sformatf("%s: READY of the model differs from the sequencer at edge %0d",
                           test_name, ready_port_wrong));
    endtask

    // -------------------------------------------------------------------------
    // Unknown outputs, watched from the first PD onwards
    // -------------------------------------------------------------------------

    logic reset_seen = 1'b0;

    always @(controls or ready)
        if (reset_seen && ^{controls, ready} === 1'bx)
            fail($sformatf("%s: unknown control %b, READY %b at %0t",
                           test_name, controls, ready, $time));

    task automatic check_numbers(input string where);
        if (outp != outp || outn != outn || idd != idd)
            fail($sformatf("%s: model output is not a number", where));
    endtask

    // -------------------------------------------------------------------------
    // Pin sequences
    // -------------------------------------------------------------------------

    // PD falls in the middle of a low half, far from the synchroniser's edge
    task automatic release_pd();
        @(negedge clock_phase);
        #(PERIOD_NS / 4);
        pd         = 1'b0;
        edge_count = 0;
    endtask

    task automatic run_to_edge(input int last);
        while (edge_count < last) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            compare_controls();
        end
    endtask

    task automatic check_powered_down(input string where);
        if (controls !== 4'b0000 || ready !== 1'b0)
            fail($sformatf("%s: controls %b and READY %b in power-down, expected 0000 and 0",
                           where, controls, ready));
    endtask

    task automatic wake(input string name);
        begin_test(name);
        release_pd();
        compare_controls();
        run_to_edge(ready_rise + 4);
        check_numbers(name);
        end_test();
    endtask

    task automatic hold_powerdown(input string name);
        pd = 1'b1;
        #100;
        check_powered_down(name);
        repeat (3) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            check_powered_down(name);
        end
        check_numbers(name);
        if (idd > POWERDOWN_A)
            fail($sformatf("%s: supply current %g A in power-down, limit %g A",
                           name, idd, POWERDOWN_A));
    endtask

    task automatic stop_clock();
        @(negedge clock_phase);
        clock_on = 1'b0;
    endtask

    task automatic start_clock();
        @(negedge clock_phase);
        clock_on = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // PD in each phase: held, a pulse between edges, a pulse across an edge
    // -------------------------------------------------------------------------

    localparam int HELD         = 0;
    localparam int PULSE        = 1;
    localparam int PULSE_ACROSS = 2;

    task automatic powerdown_at(input string phase, input int at_edge, input int kind);
        string name;
        case (kind)
            HELD:    name = {"PD held in ", phase};
            PULSE:   name = {"PD pulse in ", phase};
            default: name = {"PD pulse across an edge in ", phase};
        endcase

        begin_test({name, ", before"});
        release_pd();
        run_to_edge(at_edge);
        end_test();

        // Each pulse is shorter than a clock period
        case (kind)
            HELD: begin
                hold_powerdown(name);
                release_pd();
            end
            PULSE: begin
                @(negedge clock_phase);
                #1000;
                pd = 1'b1;
                #1000;
                check_powered_down(name);
                pd = 1'b0;
            end
            default: begin
                @(negedge clock_phase);
                #(PERIOD_NS / 2 - 5000);
                pd = 1'b1;
                #1000;
                check_powered_down(name);
                #9000;
                check_powered_down(name);
                pd = 1'b0;
            end
        endcase

        // The sequence restarts from the release that ends the power-down
        edge_count = 0;
        begin_test({name, ", next wake-up"});
        compare_controls();
        run_to_edge(ready_rise + 4);
        end_test();
        hold_powerdown({name, ", after"});
    endtask

    // -------------------------------------------------------------------------
    // Clock stopped before READY
    // -------------------------------------------------------------------------

    int   moves = 0;
    logic watching = 1'b0;

    always @(controls or ready)
        if (watching) moves++;

    task automatic quiet_window(input string name);
        moves    = 0;
        watching = 1'b1;
        #(STOP_NS);
        watching = 1'b0;
        if (moves != 0)
            fail($sformatf("%s: controls moved %0d times with the clock stopped", name, moves));
        if (ready !== 1'b0)
            fail($sformatf("%s: READY is %b with the clock stopped", name, ready));
    endtask

    task automatic clock_stopped_at(input string phase, input int at_edge);
        string name;
        name = {"clock stopped in ", phase};
        begin_test(name);
        release_pd();
        run_to_edge(at_edge);
        stop_clock();
        quiet_window(name);
        start_clock();
        run_to_edge(ready_rise + 4);
        end_test();
        hold_powerdown(name);
    endtask

    // -------------------------------------------------------------------------
    // Model outputs at READY against their final values
    // -------------------------------------------------------------------------

    real  outp_at_ready;
    real  outn_at_ready;
    logic ready_seen = 1'b0;

    always @(posedge ready) begin
        #1;
        outp_at_ready = outp;
        outn_at_ready = outn;
        ready_seen    = 1'b1;
    end

    task automatic settling(input real m);
        string name;
        real   error_p;
        real   error_n;
        real   error_pct;
        name = $sformatf("settling at m %+.1f", m);

        inp = QUIESCENT_A * (1.0 + m);
        inn = QUIESCENT_A * (1.0 - m);
        repeat (2) @(posedge clock_phase);
        ready_seen = 1'b0;
        wake(name);
        if (!ready_seen) begin
            fail({name, ": READY never rose"});
        end else begin
            #(FINAL_AFTER_NS);
            check_numbers(name);
            error_p   = outp_at_ready - outp;
            error_n   = outn_at_ready - outn;
            error_p   = error_p < 0.0 ? -error_p : error_p;
            error_n   = error_n < 0.0 ? -error_n : error_n;
            error_pct = (error_p > error_n ? error_p : error_n) / FULL_SCALE_A * 100.0;
            $display("%s: output error at READY %.3f %% of full scale, outputs %g %g A",
                     name, error_pct, outp, outn);
            if (error_pct > ERROR_PCT)
                fail($sformatf("%s: output error at READY %.3f %%, limit %.1f %%",
                               name, error_pct, ERROR_PCT));
        end
        hold_powerdown(name);
    endtask

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------

    initial begin
        test_name = "reset";

        // Supplies ramp with PD high and the clock still
        #100;
        pd = 1'b1;
        #10;
        reset_seen = 1'b1;
        check_powered_down("reset before any clock edge");
        check_numbers("reset before any clock edge");
        start_clock();
        hold_powerdown("reset with the clock running");

        wake("first wake-up");
        hold_powerdown("PD after READY");

        for (int kind = HELD; kind <= PULSE_ACROSS; kind++) begin
            powerdown_at("the synchroniser",    1,                                  kind);
            powerdown_at("the bias phase",      pre_rise - 4,                       kind);
            powerdown_at("the precharge phase", fast_rise - 2,                      kind);
            powerdown_at("the fast phase",      fast_fall - 2,                      kind);
            powerdown_at("the settle phase",    (fast_fall + ready_rise) / 2,       kind);
            powerdown_at("READY",               ready_rise + 2,                     kind);
        end

        // Released with no clock at all
        begin_test("clock stopped at release");
        stop_clock();
        release_pd();
        quiet_window("clock stopped at release");
        start_clock();
        compare_controls();
        run_to_edge(ready_rise + 4);
        end_test();
        hold_powerdown("clock stopped at release");

        clock_stopped_at("the synchroniser",    1);
        clock_stopped_at("the bias phase",      pre_rise - 4);
        clock_stopped_at("the precharge phase", fast_rise - 2);
        clock_stopped_at("the fast phase",      fast_fall - 2);
        clock_stopped_at("the settle phase",    ready_rise - 1);

        settling(0.0);
        settling(0.9);
        settling(-0.9);

        $display("bench finished with %0d failures", failures);
        $finish;
    end

    // Bounds a hung wait, which then ends without the closing line
    initial begin
        #(500e6);
        $display("error: the bench ran past its time limit");
        $finish;
    end

endmodule
