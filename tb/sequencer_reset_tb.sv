// ============================================================================
// sequencer_reset_tb.sv   start-up and reset test of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

    // ------------------------------------------------------------------------
    // Stimulus levels and timing
    // ------------------------------------------------------------------------
    localparam real PI          = 3.14159265358979;
    localparam real STEP_NS     = 0.005;
    localparam real CLOCK_NS    = 20.0;
    localparam real SAMPLE_NS   = 0.5;
    localparam real F_RF        = 5.2e9;
    localparam real F_LO        = 5.1e9;
    localparam real RF_PEAK     = 0.0141;
    localparam real LO_PEAK     = 0.447;
    localparam real VDDA        = 1.2;
    localparam real THRESHOLD   = 0.018;

    // rst_n falls after two rising clock edges, so an all-zero start is seen
    // clocked before any reset.
    localparam real RESET_FALL_NS   = 45.0;
    localparam real RESET_RISE_NS   = 80.0;
    localparam real TEST_START_NS   = 140.0;
    localparam real TEST_STOP_NS    = 1040.0;
    localparam real END_NS          = 1200.0;

    localparam int OUTPUTS = 6;

    `include "macro_model.svh"

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    initial begin : control
        rf_amplitude = RF_PEAK;
        #(RESET_FALL_NS);
        rst_n = 1'b0;
        #(RESET_RISE_NS - RESET_FALL_NS);
        rst_n = 1'b1;
        #(TEST_START_NS - RESET_RISE_NS);
        test_en = 1'b1;
        #(TEST_STOP_NS - TEST_START_NS);
        test_en = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Output samples
    // ------------------------------------------------------------------------
    // From the fall of rst_n until the test starts, every output must be
    // known and idle. With +zero_start every register starts at 0, and the
    // outputs must be idle from t = 0 on. Otherwise they start unknown and
    // are judged only from the fall of rst_n on.
    bit zero_start;
    bit reset_seen = 1'b0;
    bit test_seen  = 1'b0;
    bit unknown  [OUTPUTS];
    bit busy     [2][OUTPUTS];

    function automatic string output_name(input int index);
        case (index)
            0:       return "gm_en";
            1:       return "cmp_clk";
            2:       return "pass";
            3:       return "done";
            4:       return "if_p";
            default: return "if_n";
        endcase
    endfunction

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic bit idle_bit(input int index);
        case (index)
            0:       return gm_en === 1'b1;
            1:       return cmp_clk === 1'b0;
            2:       return pass === 1'b0;
            default: return done === 1'b0;
        endcase
    endfunction

    initial zero_start = $test$plusargs("zero_start");

    always @(negedge rst_n) reset_seen = 1'b1;
    always @(posedge test_en) test_seen = 1'b1;

    initial begin : sampler
        int index, phase;
        #(SAMPLE_NS / 2.0);
        while ($realtime < END_NS) begin
            if (reset_seen) begin
                if ($isunknown(gm_en))   unknown[0] = 1'b1;
                if ($isunknown(cmp_clk)) unknown[1] = 1'b1;
                if ($isunknown(pass))    unknown[2] = 1'b1;
                if ($isunknown(done))    unknown[3] = 1'b1;
                if (!finite(if_p))       unknown[4] = 1'b1;
                if (!finite(if_n))       unknown[5] = 1'b1;
            end
            if ((zero_start || reset_seen) && !test_seen) begin
                phase = reset_seen ? 1 : 0;
                for (index = 0; index < 4; index++)
                    if (!idle_bit(index)) busy[phase][index] = 1'b1;
            end
            #(SAMPLE_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------
    initial begin : count
        int index, total;
        #(END_NS + 1.0);
        total = 0;
        for (index = 0; index < OUTPUTS; index++) begin
            if (unknown[index]) begin
                total++;
                $display("MISS: %s unknown after rst_n fell", output_name(index));
            end
            if (busy[0][index]) begin
                total++;
                $display("MISS: %s not idle from the all-zero start, before rst_n fell", output_name(index));
            end
            if (busy[1][index]) begin
                total++;
                $display("MISS: %s not idle after rst_n fell, before test_en rose", output_name(index));
            end
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
