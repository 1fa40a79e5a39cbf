// ============================================================================
// downmixer_model.sv   real-number model of the mixer macro
// ============================================================================

`timescale 1ns / 1ps

// The ports are those of the transistor macro. vddd and vss carry nothing
// here, because the model's levels are fitted at each corner's supply.
/* verilator lint_off UNUSEDSIGNAL */
module downmixer_model #(
    parameter real STEP_NS = 0.005
) (
    input  real  vdda,
    input  real  vddd,
    input  real  vss,
    input  real  rf_p,
    input  real  rf_n,
    input  real  lo_p,
    input  real  lo_n,
    output real  if_p,
    output real  if_n,
    input  real  thr_p,
    input  real  thr_n,
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    output logic pass,
    output logic done
);
/* verilator lint_on UNUSEDSIGNAL */

    localparam real PI = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Fitted parameters
    // ------------------------------------------------------------------------
    // Every value comes from the file named by +model_params, which the
    // fitting bench writes at each corner. The model holds none of its own.
    real hin;          // RF input to differential gate voltage, V/V
    real a1;           // transconductor, differential, S
    real a3;           // transconductor, differential, S/V^2
    real eta;          // quad commutation efficiency
    real b3;           // quad cubic, referred to its input current, 1/A^2
    real r_if;         // differential IF resistance, ohm
    real f_if;         // IF pole, Hz
    real drop_if;      // vdda minus IF common mode with the bias on, V
    real f_lo;         // LO frequency, Hz
    real leak;                  // LO leakage at the IF without mismatch, V peak
    real leak_phase;            // its phase against the LO input, rad
    real leak_mismatch;         // worst sample's leakage minus leak, V peak
    real leak_mismatch_phase;   // its phase against the LO input, rad
    real lo_peak;               // LO input amplitude of the fitting runs, V
    real k_det;                 // detector law, 1/V
    real det_offset;            // detector output with no IF, V
    real tau_det;               // detector settling, s
    real cmp_offset;            // comparator input offset, V

    localparam int PARAMETERS = 18;

    // Icarus mishandles a case statement on strings, so the names are compared
    // one by one.
    function automatic int parameter_index(input string name);
        if (name == "hin")                   return 0;
        if (name == "a1")                    return 1;
        if (name == "a3")                    return 2;
        if (name == "eta")                   return 3;
        if (name == "b3")                    return 4;
        if (name == "r_if")                  return 5;
        if (name == "f_if")                  return 6;
        if (name == "drop_if")               return 7;
        if (name == "f_lo")                  return 8;
        if (name == "leak")                  return 9;
        if (name == "leak_phase")            return 10;
        if (name == "leak_mismatch")         return 11;
        if (name == "leak_mismatch_phase")   return 12;
        if (name == "lo_peak")               return 13;
        if (name == "k_det")                 return 14;
        if (name == "det_offset")            return 15;
        if (name == "tau_det")               return 16;
        if (name == "cmp_offset")            return 17;
        return -1;
    endfunction

    task automatic set_parameter(input int index, input real value);
        case (index)
            0:       hin                 = value;
            1:       a1                  = value;
            2:       a3                  = value;
            3:       eta                 = value;
            4:       b3                  = value;
            5:       r_if                = value;
            6:       f_if                = value;
            7:       drop_if             = value;
            8:       f_lo                = value;
            9:       leak                = value;
            10:      leak_phase          = value;
            11:      leak_mismatch       = value;
            12:      leak_mismatch_phase = value;
            13:      lo_peak             = value;
            14:      k_det               = value;
            15:      det_offset          = value;
            16:      tau_det             = value;
            default: cmp_offset          = value;
        endcase
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // One "name value" pair a line, '#' starts a comment. A missing file, an
    // unknown or repeated name and a missing value all stop the run.
    string path;
    bit    loaded = 1'b0;

    initial begin : read_parameters
        int    file, fields, count, index;
        string line, name;
        real   value;
        bit    seen [PARAMETERS];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "downmixer_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "downmixer_model: cannot open %s", path);

        count = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2)
                $fatal(1, "downmixer_model: %s: unreadable line: %s", path, line);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "downmixer_model: %s: unknown parameter %s", path, name);
            if (seen[index])
                $fatal(1, "downmixer_model: %s: %s given twice", path, name);
            set_parameter(index, value);
            seen[index] = 1'b1;
            count++;
        end
        $fclose(file);

        if (count != PARAMETERS)
            $fatal(1, "downmixer_model: %s: %0d of %0d parameters", path, count, PARAMETERS);
        if (eta <= 0.0 || r_if <= 0.0 || f_if <= 0.0 || f_lo <= 0.0 || tau_det <= 0.0 || lo_peak <= 0.0)
            $fatal(1, "downmixer_model: %s: eta, r_if, f_if, f_lo, tau_det and lo_peak must be positive",
                   path);
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic gm_en;
    logic cmp_clk;
    logic cmp_out;

    sequencer control (.*);

    // ------------------------------------------------------------------------
    // Signal path
    // ------------------------------------------------------------------------
    // x = hin v_rf is the differential gate voltage, the transconductor
    // gives the differential current i = a1 x + a3 x^3, and the quad adds
    // its own cubic, iq = i + b3 i^3, and multiplies by the sign of the LO
    // with the efficiency eta. Each load carries one side's current, so the
    // differential IF is r_if times half the commutated current, through
    // one pole at f_if.
    //
    // The sign is averaged over each step, with the zero crossing placed by
    // linear interpolation, and scaled back by the average's loss at f_lo.
    // A sign sampled every 5 ps aliases the LO harmonics onto a 100 MHz
    // grid, and the one at 5.3 GHz (-58 dBc) mixes the 5.201 GHz tone onto
    // the 99 MHz IM3 bin. The averaged sign leaves that spur near -112 dBc.
    //
    // The leakage L sin(w_LO t + phi), for an LO input of lo_peak sin(w_LO t),
    // is built from the LO input and its slope. The slope is a difference
    // over the last step, which belongs half a step back, so the LO value is
    // taken at the same mid-point, both are scaled by their sampled-sine
    // factors and the phase is advanced by the half step. The leakage is
    // then exact at f_lo.
    //
    // L is the worst mismatch sample's leakage. Its mismatch part comes from
    // the commutated DC imbalance of the input pair and vanishes with the
    // bias, so only the mismatch-free part stays while gm_en is 0.
    real x, current, commutated, v_if, v_leak, lo_now, lo_before, lo_middle, lo_quadrature;
    real lo_sign, crossing, square, detector, alpha_if, alpha_det, step_s, half_turn;
    real leak_real, leak_imag;

    function automatic real transconductor(input real gate);
        return a1 * gate + a3 * gate * gate * gate;
    endfunction

    function automatic real quad(input real drain);
        return drain + b3 * drain * drain * drain;
    endfunction

    initial begin
        v_if      = 0.0;
        square    = 0.0;
        detector  = 0.0;
        lo_before = 0.0;
        if_p      = 0.0;
        if_n      = 0.0;
    end

    always #(STEP_NS) begin
        if (loaded) begin
            step_s    = STEP_NS * 1e-9;
            alpha_if  = 1.0 - $exp(-2.0 * PI * f_if * step_s);
            alpha_det = 1.0 - $exp(-step_s / tau_det);
            half_turn = PI * f_lo * step_s;

            x       = hin * (rf_p - rf_n);
            current = gm_en ? quad(transconductor(x)) : 0.0;
            lo_now  = lo_p - lo_n;
            lo_sign = (lo_now >= 0.0) ? 1.0 : -1.0;
            if ((lo_now >= 0.0) != (lo_before >= 0.0)) begin
                crossing = lo_before / (lo_before - lo_now);
                lo_sign  = lo_sign * (1.0 - 2.0 * crossing);
            end
            commutated = current * lo_sign * half_turn / $sin(half_turn);
            v_if       = v_if + alpha_if * (0.5 * eta * r_if * commutated - v_if);

            lo_middle     = 0.5 * (lo_now + lo_before) / $cos(half_turn);
            lo_quadrature = 0.5 * (lo_now - lo_before) / $sin(half_turn);
            lo_before     = lo_now;
            leak_real     = leak * $cos(leak_phase)
                          + (gm_en ? leak_mismatch * $cos(leak_mismatch_phase) : 0.0);
            leak_imag     = leak * $sin(leak_phase)
                          + (gm_en ? leak_mismatch * $sin(leak_mismatch_phase) : 0.0);
            v_leak        = (($cos(half_turn) * leak_real - $sin(half_turn) * leak_imag) * lo_middle
                          + ($cos(half_turn) * leak_imag + $sin(half_turn) * leak_real) * lo_quadrature)
                          / lo_peak;

            if_p = vdda - (gm_en ? drop_if : 0.0) + (v_if + v_leak) / 2.0;
            if_n = vdda - (gm_en ? drop_if : 0.0) - (v_if + v_leak) / 2.0;

            square   = square + alpha_det * ((if_p - if_n) * (if_p - if_n) - square);
            detector = k_det * square + det_offset;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // Decides on the rising strobe, as the StrongARM latch does, and holds
    // its decision until the next strobe.
    always_ff @(posedge cmp_clk or negedge rst_n) begin
        if (!rst_n) cmp_out <= 1'b0;
        else        cmp_out <= (detector - (thr_p - thr_n) > cmp_offset);
    end

endmodule
