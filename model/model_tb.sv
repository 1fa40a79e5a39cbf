// ============================================================================
// model_tb.sv   sine stimulus and IF record around the model
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

    localparam real PI      = 3.14159265358979;
    localparam real STEP_NS = 0.005;

    // ------------------------------------------------------------------------
    // Settings from plusargs
    // ------------------------------------------------------------------------
    real   vdd       = 1.2;
    real   rf_amp    = 0.0;
    real   rf_freq   = 5.2e9;
    real   rf2_amp   = 0.0;
    real   rf2_freq  = 5.201e9;
    real   lo_amp    = 0.447214;
    real   lo_freq   = 5.1e9;
    real   start_ns  = 20.0;
    real   stop_ns   = 60.0;
    real   test_ns   = -1.0;
    string out_path;

    real  vdda, vddd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, thr_p, thr_n;
    logic clk, rst_n, test_en;
    /* verilator lint_off UNUSEDSIGNAL */
    logic pass, done;
    /* verilator lint_on UNUSEDSIGNAL */

    downmixer_model #(.STEP_NS(STEP_NS)) dut (.*);

    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("rf_amp=%f", rf_amp));
        void'($value$plusargs("rf_freq=%f", rf_freq));
        void'($value$plusargs("rf2_amp=%f", rf2_amp));
        void'($value$plusargs("rf2_freq=%f", rf2_freq));
        void'($value$plusargs("lo_amp=%f", lo_amp));
        void'($value$plusargs("lo_freq=%f", lo_freq));
        void'($value$plusargs("start_ns=%f", start_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("test_ns=%f", test_ns));
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: no +out=FILE");
    end

    // ------------------------------------------------------------------------
    // Supplies, threshold and sequencer inputs
    // ------------------------------------------------------------------------
    // The clock stays low and test_en never rises, so the sequencer idles
    // with gm_en at 1 after its reset pulse. With +test_ns the clock runs at
    // 50 MHz and test_en rises, which starts the self-test.
    initial begin
        vdda    = vdd;
        vddd    = vdd;
        vss     = 0.0;
        thr_p   = 0.8 * vdd;
        thr_n   = 0.8 * vdd;
        clk     = 1'b0;
        test_en = 1'b0;
        rst_n   = 1'b1;
        #0.5 rst_n = 1'b0;
        #1.5 rst_n = 1'b1;
    end

    // test_en rises on the first falling clock edge from test_ns on. A delay
    // computed from a plusarg would stop the Verilator build (ZERODLY).
    initial begin
        #0.2;
        if (test_ns >= 0.0)
            forever begin
                #10 clk = ~clk;
                if (!clk && $realtime >= test_ns) test_en = 1'b1;
            end
    end

    // ------------------------------------------------------------------------
    // Stimulus and record
    // ------------------------------------------------------------------------
    // The loop runs 2 ps after each model step. It records the outputs of
    // that step and sets the inputs of the next one, so the order of the two
    // processes inside one time step never matters.
    integer file;
    real    step_time, next_time, rf, lo;

    initial begin
        #0.001;
        file = $fopen(out_path, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", out_path);
        $fwrite(file, "time if_diff\n");

        #0.001;
        forever begin
            step_time = $realtime - 0.002;
            if (step_time > start_ns - 0.001)
                $fwrite(file, "%.12e %.12e\n", step_time * 1e-9, if_p - if_n);
            if (step_time > stop_ns - 0.001) begin
                $fclose(file);
                $finish;
            end

            next_time = (step_time + STEP_NS) * 1e-9;
            rf = rf_amp * $sin(2.0 * PI * rf_freq * next_time)
               + rf2_amp * $sin(2.0 * PI * rf2_freq * next_time);
            lo = lo_amp * $sin(2.0 * PI * lo_freq * next_time);
            rf_p = rf / 2.0;
            rf_n = -rf / 2.0;
            lo_p = lo / 2.0;
            lo_n = -lo / 2.0;
            #(STEP_NS);
        end
    end

endmodule
