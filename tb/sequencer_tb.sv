// ============================================================================
// sequencer_tb.sv   self-checking testbench of the test sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    // ------------------------------------------------------------------------
    // Stimulus levels and timing
    // ------------------------------------------------------------------------
    localparam real PI        = 3.14159265358979;
    localparam real STEP_NS   = 0.005;
    localparam real CLOCK_NS  = 20.0;
    localparam real F_RF      = 5.2e9;
    localparam real F_LO      = 5.1e9;
    localparam real RF_PEAK   = 0.0141;   // -30 dBm, pin voltage of a matched source
    localparam real LO_PEAK   = 0.447;
    localparam real VDDA      = 1.2;
    localparam real THRESHOLD = 0.018;

    // Steps of a test, in cycles from the first discharge cycle
    localparam int DISCHARGE  = 0;
    localparam int ON_SETTLE  = 1;
    localparam int ON_STROBE  = 2;
    localparam int OFF_SETTLE = 3;
    localparam int OFF_STROBE = 4;
    localparam int FINISHED   = 5;
    localparam int IDLE       = -1;

    localparam int DISCHARGE_CYCLES  = 4;
    localparam int ON_SETTLE_CYCLES  = 12;
    localparam int OFF_SETTLE_CYCLES = 8;
    localparam int STROBES           = 4;

    // Two synchroniser flops and the state register
    localparam int LATENCY      = 3;
    localparam int HOLD_CYCLES  = 6;
    localparam real WATCHDOG_NS = 40000.0;

    `include "macro_model.svh"

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------
    int failures = 0;

    function automatic void check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("MISS at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    function automatic string step_name(input int step);
        case (step)
            IDLE:       return "idle";
            DISCHARGE:  return "discharge";
            ON_SETTLE:  return "on_settle";
            ON_STROBE:  return "on_strobe";
            OFF_SETTLE: return "off_settle";
            OFF_STROBE: return "off_strobe";
            default:    return "finished";
        endcase
    endfunction

    function automatic int step_start(input int step);
        case (step)
            DISCHARGE:  return 0;
            ON_SETTLE:  return DISCHARGE_CYCLES;
            ON_STROBE:  return DISCHARGE_CYCLES + ON_SETTLE_CYCLES;
            OFF_SETTLE: return DISCHARGE_CYCLES + ON_SETTLE_CYCLES + STROBES;
            OFF_STROBE: return DISCHARGE_CYCLES + ON_SETTLE_CYCLES + STROBES + OFF_SETTLE_CYCLES;
            default:    return DISCHARGE_CYCLES + ON_SETTLE_CYCLES + 2 * STROBES + OFF_SETTLE_CYCLES;
        endcase
    endfunction

    function automatic int step_at(input int cycle);
        int step;
        step = DISCHARGE;
        while (step < FINISHED && cycle >= step_start(step + 1)) step++;
        return step;
    endfunction

    function automatic logic gm_expected(input int step);
        return (step == DISCHARGE || step == OFF_SETTLE || step == OFF_STROBE) ? 1'b0 : 1'b1;
    endfunction

    function automatic logic strobe_expected(input int step);
        return (step == ON_STROBE || step == OFF_STROBE) ? 1'b1 : 1'b0;
    endfunction

    function automatic bit in_step(input int step);
        return gm_en === gm_expected(step) && cmp_clk === strobe_expected(step)
            && done === (step == FINISHED ? 1'b1 : 1'b0);
    endfunction

    function automatic bit idle_outputs();
        return gm_en === 1'b1 && cmp_clk === 1'b0 && pass === 1'b0 && done === 1'b0;
    endfunction

    // ------------------------------------------------------------------------
    // Edge monitors
    // ------------------------------------------------------------------------
    // A strobe cut short by rst_n is expected, so only pulses that end with
    // rst_n high are timed.
    int      strobe_edges = 0;
    int      gm_edges     = 0;
    bit      started      = 1'b0;
    realtime strobe_rise  = 0.0;
    realtime strobe_fall  = -CLOCK_NS;

    always @(posedge cmp_clk) begin
        strobe_edges++;
        if (started)
            check($realtime - strobe_fall >= CLOCK_NS / 2.0 - 0.001,
                  $sformatf("cmp_clk low for only %0.3f ns", $realtime - strobe_fall));
        strobe_rise = $realtime;
    end

    always @(negedge cmp_clk) begin
        if (started && rst_n === 1'b1)
            check($realtime - strobe_rise >= CLOCK_NS / 2.0 - 0.001,
                  $sformatf("cmp_clk pulse of only %0.3f ns", $realtime - strobe_rise));
        strobe_fall = $realtime;
    end

    always @(gm_en) gm_edges++;

    always @(negedge clk) begin
        #1;
        if (started)
            check(cmp_clk === 1'b0, "cmp_clk not low while clk is low");
    end

    // ------------------------------------------------------------------------
    // Test steps
    // ------------------------------------------------------------------------
    // Every output is read 1 ns after a rising clock edge.
    task automatic cycle();
        @(posedge clk);
        #1;
    endtask

    // Raises test_en and waits for the first discharge cycle
    task automatic start_test(input string label, input bit rf_on, output bit found);
        int waited;

        rf_amplitude = rf_on ? RF_PEAK : 0.0;
        @(negedge clk);
        test_en      = 1'b1;
        strobe_edges = 0;
        gm_edges     = 0;

        waited = 0;
        found  = 1'b0;
        while (!found && waited < LATENCY) begin
            cycle();
            waited++;
            found = (gm_en === 1'b0);
        end
        check(found, $sformatf("%s: no discharge step within %0d cycles of test_en", label, LATENCY));
    endtask

    // Lowers test_en and checks the return to idle
    task automatic stop_test(input string label);
        int k, misses;

        @(negedge clk);
        test_en = 1'b0;
        for (k = 0; k < LATENCY; k++) cycle();

        strobe_edges = 0;
        gm_edges     = 0;
        misses       = 0;
        for (k = 0; k < HOLD_CYCLES; k++) begin
            if (k > 0) cycle();
            if (!idle_outputs()) misses++;
        end
        check(misses == 0, $sformatf("%s: outputs not idle in %0d of %0d cycles from %0d cycles after test_en fell",
                                     label, misses, HOLD_CYCLES, LATENCY));
        check(strobe_edges == 0 && gm_edges == 0,
              $sformatf("%s: %0d cmp_clk and %0d gm_en edges in idle", label, strobe_edges, gm_edges));
    endtask

    // One whole test, checked cycle by cycle
    task automatic run_test(input string label, input bit rf_on);
        int k, step, last;
        int gm_misses, strobe_misses, done_misses, early_pass;
        int on_strobes, off_strobes, late_strobes;
        bit found;

        start_test(label, rf_on, found);
        if (found) begin
            gm_misses     = 0;
            strobe_misses = 0;
            done_misses   = 0;
            early_pass    = 0;
            on_strobes    = 0;
            off_strobes   = 0;
            late_strobes  = 0;
            last          = step_start(FINISHED) + HOLD_CYCLES;

            for (k = 0; k < last; k++) begin
                if (k > 0) cycle();
                step = step_at(k);
                if (gm_en !== gm_expected(step))       gm_misses++;
                if (cmp_clk !== strobe_expected(step)) strobe_misses++;
                if (done !== (step == FINISHED ? 1'b1 : 1'b0))
                    done_misses++;
                if (step != FINISHED && pass !== 1'b0)
                    early_pass++;
                if (cmp_clk === 1'b1 && gm_en === 1'b1) begin
                    if (off_strobes == 0) on_strobes++;
                    else                  late_strobes++;
                end
                if (cmp_clk === 1'b1 && gm_en === 1'b0) off_strobes++;
            end

            check(gm_misses == 0, $sformatf("%s: gm_en off its steps in %0d cycles", label, gm_misses));
            check(strobe_misses == 0, $sformatf("%s: cmp_clk off its steps in %0d cycles", label, strobe_misses));
            check(done_misses == 0, $sformatf("%s: done off its step in %0d cycles", label, done_misses));
            check(early_pass == 0, $sformatf("%s: pass high before the end in %0d cycles", label, early_pass));
            check(on_strobes == STROBES && off_strobes == STROBES && late_strobes == 0,
                  $sformatf("%s: %0d strobes with gm_en high, then %0d with it low and %0d high again",
                            label, on_strobes, off_strobes, late_strobes));
            check(strobe_edges == 2 * STROBES,
                  $sformatf("%s: %0d cmp_clk pulses in the test", label, strobe_edges));
            check(gm_edges == 4, $sformatf("%s: %0d gm_en edges in the test", label, gm_edges));
            check(pass === rf_on && done === 1'b1,
                  $sformatf("%s: pass %b and done %b at the end, expected %b and 1", label, pass, done, rf_on));
        end
    endtask

    // test_en lowered in the second cycle of a step
    task automatic drop_test(input int step);
        string label;
        int    k;
        bit    found;

        label = $sformatf("test_en dropped in %s", step_name(step));
        start_test(label, 1'b1, found);
        for (k = 0; k <= step_start(step); k++) cycle();
        check(in_step(step), {label, ": outputs not those of the step"});
        stop_test(label);
    endtask

    // rst_n pulsed 3 ns into the second cycle of a step, where a strobe is
    // high, then a whole test
    task automatic reset_in(input int step, input bit rf_next);
        string label;
        int    k, misses;
        bit    found;

        label = $sformatf("rst_n pulsed in %s", step_name(step));
        if (step == IDLE) begin
            cycle();
        end else begin
            start_test(label, 1'b1, found);
            for (k = 0; k <= step_start(step); k++) cycle();
            check(in_step(step), {label, ": outputs not those of the step"});
        end

        #2;
        rst_n   = 1'b0;
        test_en = 1'b0;
        #0.1;
        check(idle_outputs(), $sformatf("%s: outputs not idle 0.1 ns after rst_n fell", label));

        misses = 0;
        for (k = 0; k < 2; k++) begin
            cycle();
            if (!idle_outputs()) misses++;
        end
        @(negedge clk);
        rst_n = 1'b1;
        cycle();
        if (!idle_outputs()) misses++;
        check(misses == 0, $sformatf("%s: outputs not idle in %0d cycles around the release", label, misses));

        run_test({label, ", next test"}, rf_next);
        stop_test({label, ", next test"});
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin : main
        int step;

        #5;
        rst_n = 1'b0;
        @(negedge clk);
        @(negedge clk);
        rst_n   = 1'b1;
        started = 1'b1;
        repeat (3) cycle();
        check(idle_outputs(), "outputs not idle after the first reset");

        // Results, and second tests in both orders
        run_test("first test, RF present", 1'b1);
        stop_test("first test, RF present");
        run_test("second test, RF absent", 1'b0);
        stop_test("second test, RF absent");
        run_test("third test, RF present", 1'b1);
        stop_test("third test, RF present");

        for (step = DISCHARGE; step <= FINISHED; step++) drop_test(step);
        for (step = IDLE; step <= FINISHED; step++) reset_in(step, step[0]);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin : watchdog
        #(WATCHDOG_NS);
        check(1'b0, "sequence not finished in time");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
