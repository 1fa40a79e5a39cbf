// ============================================================================
// sequencer.sv   production self-test sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer #(
    parameter int DISCHARGE_CYCLES  = 4,
    parameter int ON_SETTLE_CYCLES  = 12,
    parameter int OFF_SETTLE_CYCLES = 8,
    parameter int STROBES           = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic cmp_out,
    output logic gm_en,
    output logic cmp_clk,
    output logic pass,
    output logic done
);

    // ------------------------------------------------------------------------
    // State and step counter
    // ------------------------------------------------------------------------
    // Idle is all zeros, so an all-zero start is idle with the bias on.
    typedef enum logic [2:0] {
        IDLE       = 3'd0,
        DISCHARGE  = 3'd1,
        ON_SETTLE  = 3'd2,
        ON_STROBE  = 3'd3,
        OFF_SETTLE = 3'd4,
        OFF_STROBE = 3'd5,
        FINISHED   = 3'd6
    } state_t;

    localparam int LONGEST_SETTLE = (ON_SETTLE_CYCLES > OFF_SETTLE_CYCLES)
                                  ? ON_SETTLE_CYCLES : OFF_SETTLE_CYCLES;
    localparam int LONGEST_STEP   = (LONGEST_SETTLE > DISCHARGE_CYCLES)
                                  ? ((LONGEST_SETTLE > STROBES) ? LONGEST_SETTLE : STROBES)
                                  : ((DISCHARGE_CYCLES > STROBES) ? DISCHARGE_CYCLES : STROBES);
    localparam int COUNT_BITS     = (LONGEST_STEP > 2) ? $clog2(LONGEST_STEP) : 1;

    localparam logic [COUNT_BITS-1:0] DISCHARGE_LAST  = COUNT_BITS'(DISCHARGE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] ON_SETTLE_LAST  = COUNT_BITS'(ON_SETTLE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] OFF_SETTLE_LAST = COUNT_BITS'(OFF_SETTLE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] STROBE_LAST     = COUNT_BITS'(STROBES - 1);

    // Keep the binary code in synthesis. A one-hot recode would make the
    // all-zero start an illegal state instead of idle.
    (* fsm_encoding = "none" *) state_t state;
    state_t                next_state;
    logic [COUNT_BITS-1:0] count, next_count;

    logic [1:0] test_sync;
    logic       test_on;
    logic       gm_off;
    logic       strobe_en;
    logic       on_all_high;
    logic       off_any_high;

    // Icarus starts registers at x, which would reach the bias enable as a
    // mid-rail level until rst_n falls. The co-simulation build starts them at
    // zero instead, as a Verilator run does.
`ifdef COSIM
    initial begin
        state        = IDLE;
        count        = '0;
        test_sync    = '0;
        gm_off       = 1'b0;
        strobe_en    = 1'b0;
        on_all_high  = 1'b0;
        off_any_high = 1'b0;
        pass         = 1'b0;
        done         = 1'b0;
    end
`endif

    // ------------------------------------------------------------------------
    // test_en synchroniser
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) test_sync <= '0;
        else        test_sync <= {test_sync[0], test_en};
    end

    assign test_on = test_sync[1];

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        next_state = state;
        next_count = count + 1'b1;

        if (!test_on) begin
            next_state = IDLE;
            next_count = '0;
        end else begin
            case (state)
                IDLE: begin
                    next_state = DISCHARGE;
                    next_count = '0;
                end
                DISCHARGE:  if (count == DISCHARGE_LAST)  begin next_state = ON_SETTLE;  next_count = '0; end
                ON_SETTLE:  if (count == ON_SETTLE_LAST)  begin next_state = ON_STROBE;  next_count = '0; end
                ON_STROBE:  if (count == STROBE_LAST)     begin next_state = OFF_SETTLE; next_count = '0; end
                OFF_SETTLE: if (count == OFF_SETTLE_LAST) begin next_state = OFF_STROBE; next_count = '0; end
                OFF_STROBE: if (count == STROBE_LAST)     begin next_state = FINISHED;   next_count = '0; end
                default: begin
                    next_state = FINISHED;
                    next_count = '0;
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // State, bias enable and result
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            count  <= '0;
            gm_off <= 1'b0;
            pass   <= 1'b0;
            done   <= 1'b0;
        end else begin
            state  <= next_state;
            count  <= next_count;
            gm_off <= (next_state == DISCHARGE) || (next_state == OFF_SETTLE)
                   || (next_state == OFF_STROBE);
            done   <= (next_state == FINISHED);
            if (next_state != FINISHED) pass <= 1'b0;
            else if (state == OFF_STROBE) pass <= on_all_high && !off_any_high;
        end
    end

    assign gm_en = !gm_off;

    // ------------------------------------------------------------------------
    // Comparator clock and decisions
    // ------------------------------------------------------------------------
    // The enable is taken from the next state half a cycle early, so the
    // strobes fill the strobe steps exactly and the last on-strobe is over
    // before gm_en falls. It changes only while clk is low, so the gated
    // clock cannot glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) strobe_en <= 1'b0;
        else        strobe_en <= (next_state == ON_STROBE) || (next_state == OFF_STROBE);
    end

    assign cmp_clk = clk && strobe_en;

    // Each strobe is judged on the falling edge that ends it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            on_all_high  <= 1'b0;
            off_any_high <= 1'b0;
        end else if (state == DISCHARGE) begin
            on_all_high  <= 1'b1;
            off_any_high <= 1'b0;
        end else if (state == ON_STROBE) begin
            on_all_high  <= on_all_high && cmp_out;
        end else if (state == OFF_STROBE) begin
            off_any_high <= off_any_high || cmp_out;
        end
    end

endmodule

`ifdef COSIM
/* verilator lint_off DECLFILENAME */
// ----------------------------------------------------------------------------
// Co-simulation top
// ----------------------------------------------------------------------------
// d_cosim holds every output at 0 until its first time step, so the enable
// leaves as gm_off and the SPICE wrapper inverts it. gm_en is then high at
// the operating point too.
module sequencer_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic cmp_out,
    output logic gm_off,
    output logic cmp_clk,
    output logic pass,
    output logic done
);

    logic gm_en;

    sequencer core (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .cmp_out (cmp_out),
        .gm_en   (gm_en),
        .cmp_clk (cmp_clk),
        .pass    (pass),
        .done    (done)
    );

    assign gm_off = !gm_en;

endmodule
/* verilator lint_on DECLFILENAME */
`endif
