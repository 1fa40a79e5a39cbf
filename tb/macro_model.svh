// ============================================================================
// macro_model.svh   model, clock and RF and LO sources of a testbench
// ============================================================================
// Included inside a testbench module, which gives PI, STEP_NS, CLOCK_NS,
// F_RF, F_LO, LO_PEAK, VDDA and THRESHOLD.

    // ------------------------------------------------------------------------
    // Macro model
    // ------------------------------------------------------------------------
    real  vdda = VDDA, vddd = VDDA, vss = 0.0;
    real  rf_p = 0.0, rf_n = 0.0, lo_p = 0.0, lo_n = 0.0;
    real  if_p, if_n;
    real  thr_p = 0.8 * VDDA + THRESHOLD / 2.0;
    real  thr_n = 0.8 * VDDA - THRESHOLD / 2.0;
    logic clk = 1'b0, rst_n = 1'b1, test_en = 1'b0;
    logic pass, done;

    downmixer_model dut (.*);

    wire gm_en   = dut.control.gm_en;
    wire cmp_clk = dut.control.cmp_clk;

    // ------------------------------------------------------------------------
    // Clock, RF and LO
    // ------------------------------------------------------------------------
    always #(CLOCK_NS / 2.0) clk = !clk;

    real rf_amplitude = 0.0;

    // The sources change 2 ps off the model's own steps, so the model always
    // reads values of one age.
    initial begin : sources
        real seconds, rf, lo;
        #0.002;
        forever begin
            seconds = $realtime * 1e-9;
            rf      = rf_amplitude * $sin(2.0 * PI * F_RF * seconds);
            lo      = LO_PEAK * $sin(2.0 * PI * F_LO * seconds);
            rf_p    =  rf / 2.0;
            rf_n    = -rf / 2.0;
            lo_p    =  lo / 2.0;
            lo_n    = -lo / 2.0;
            #(STEP_NS);
        end
    end
