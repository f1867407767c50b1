// ==============================================================================
// tb_integral.sv    Self-checking testbench for the integral path
// ==============================================================================

`timescale 1ns / 1ps

module tb_integral;

    // ---------------------------------------------------------------------------
    // Loop model
    // ---------------------------------------------------------------------------
    // Figures for N = 20: one fine LSB moves fb by 68 ps a reference cycle, the
    // proportional path removes a quarter of the phase error a cycle (crossover
    // near 1 MHz) and RL CL lags the DAC by 13 cycles.
    localparam real REF_PERIOD    = 40.0;
    localparam real PHASE_PER_LSB = 68.0;
    localparam real PROPORTIONAL  = 0.25;
    localparam real RLCL_CYCLES   = 13.0;
    localparam int  ONE_LSB       = 4096;

    localparam int  CODE_MIN      = 1 * ONE_LSB;
    localparam int  CODE_MAX      = 253 * ONE_LSB;

    logic       ref_clk      = 1'b0;
    logic       reset_n      = 1'b1;
    logic       early        = 1'b0;
    logic       load         = 1'b0;
    logic [7:0] load_code    = 8'd128;
    logic [2:0] stage_first  = 3'd0;
    logic [2:0] stage_last   = 3'd0;
    logic       enable       = 1'b0;
    logic       hold         = 1'b0;
    logic       raise        = 1'b0;
    logic       carry_up     = 1'b0;
    logic       carry_down   = 1'b0;
    logic       shift        = 1'b0;
    logic signed [7:0] shift_lsb = 8'sd0;

    logic       decision_valid;
    logic       decision_early;
    logic [7:0] code_integer;
    logic [11:0] code_fraction;
    logic [2:0] stage;
    logic       reversal;
    logic       tracking;
    logic [7:0] fine;

    int  failures        = 0;
    int  unknown_outputs = 0;
    bit  check_known     = 1'b0;
    bit  follow_model    = 1'b0;
    real target          = 128.0;
    real code_filtered   = 128.0;
    real phase_lead      = 0.0;

    decision decision_capture (
        .clk          (ref_clk),
        .reset_n      (reset_n),
        .early        (early),
        .valid        (decision_valid),
        .early_synced (decision_early)
    );

    integral integrator (
        .clk            (ref_clk),
        .reset_n        (reset_n),
        .load           (load),
        .load_code      (load_code),
        .stage_first    (stage_first),
        .stage_last     (stage_last),
        .stage_floor    (3'd2),
        .stage_ceiling  (3'd7),
        .enable         (enable),
        .hold           (hold),
        .raise          (raise),
        .carry_up       (carry_up),
        .carry_down     (carry_down),
        .shift          (shift),
        .shift_lsb      (shift_lsb),
        .decision_valid (decision_valid),
        .decision_early (decision_early),
        .code_integer   (code_integer),
        .code_fraction  (code_fraction),
        .stage          (stage),
        .reversal       (reversal),
        .tracking       (tracking)
    );

    sigma_delta modulator (
        .clk           (ref_clk),
        .reset_n       (reset_n),
        .enable        (enable),
        .code_integer  (code_integer),
        .code_fraction (code_fraction),
        .code_out      (fine)
    );

    // Stand-alone modulator for the mean checks
    logic       modulator_reset_n = 1'b0;
    logic [7:0] modulator_integer = 8'd100;
    logic [11:0] modulator_fraction = 12'd0;
    logic [7:0] modulator_out;

    sigma_delta modulator_check (
        .clk           (ref_clk),
        .reset_n       (modulator_reset_n),
        .enable        (1'b1),
        .code_integer  (modulator_integer),
        .code_fraction (modulator_fraction),
        .code_out      (modulator_out)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    function automatic int accumulator();
        return int'(integrator.accumulator);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %.1f ns: %s", $realtime, message);
    endtask

    // ---------------------------------------------------------------------------
    // Unknown output monitor
    // ---------------------------------------------------------------------------
    task automatic check_outputs(input string where);
        // Reduction XOR turns any x or z bit into x. Icarus gets $isunknown of a
        // concatenation wrong, so it is not used here.
        if ((^{fine, code_integer, code_fraction, stage, reversal, tracking}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN %.1f ns (%s): fine=%b code=%b.%b stage=%b tracking=%b",
                         $realtime, where, fine, code_integer, code_fraction, stage, tracking);
        end
    endtask

    always @(ref_clk) begin
        #1;
        if (check_known)
            check_outputs("clock");
    end

    // ---------------------------------------------------------------------------
    // Ring and proportional path
    // ---------------------------------------------------------------------------
    // A code below the target leaves the ring fast, so fb leads and the decision
    // is early. The decision changes just after ref rises, as the SR latch does.
    always @(posedge ref_clk) begin
        #1;
        code_filtered = code_filtered + (real'(fine) - code_filtered) / RLCL_CYCLES;
        phase_lead    = phase_lead + PHASE_PER_LSB * (target - code_filtered)
                      - PROPORTIONAL * phase_lead;
        if (follow_model)
            early = (phase_lead > 0.0);
    end

    // ---------------------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------------------
    task automatic start_preset(input logic [7:0] code, input logic [2:0] first,
                                input logic [2:0] last);
        @(negedge ref_clk);
        enable      = 1'b0;
        load        = 1'b1;
        load_code   = code;
        stage_first = first;
        stage_last  = last;
        @(negedge ref_clk);
        load   = 1'b0;
        enable = 1'b1;
        #1;
        if (accumulator() != int'(code) * ONE_LSB)
            fail($sformatf("preset load: accumulator %0d, expected %0d", accumulator(), int'(code) * ONE_LSB));
    endtask

    task automatic drive_fixed(input logic value, input int cycles);
        follow_model = 1'b0;
        early        = value;
        repeat (cycles) @(posedge ref_clk);
        #2;
    endtask

    // ---------------------------------------------------------------------------
    // Tests
    // ---------------------------------------------------------------------------
    task automatic test_reset_at_power_up();
        #5;
        reset_n     = 1'b0;
        check_known = 1'b1;
        #1;
        check_outputs("reset asserted before any clock");
        if (fine !== 8'd128 || code_integer !== 8'd128 || stage !== 3'd0 || tracking !== 1'b0)
            fail("reset values");
        repeat (3) @(posedge ref_clk);
        #7;
        reset_n = 1'b1;
        repeat (4) @(posedge ref_clk);
    endtask

    task automatic test_sign();
        int start_value;
        follow_model = 1'b0;
        early        = 1'b1;
        start_preset(8'd128, 3'd0, 3'd0);
        start_value = accumulator();
        drive_fixed(1'b1, 10);
        if (accumulator() < start_value + 8 * ONE_LSB || accumulator() > start_value + 10 * ONE_LSB)
            fail($sformatf("early moved the code from %0d to %0d", start_value, accumulator()));
        if (fine <= 8'd128)
            fail($sformatf("early left fine at %0d", fine));
        start_value = accumulator();
        drive_fixed(1'b0, 10);
        if (accumulator() > start_value - 8 * ONE_LSB || accumulator() < start_value - 10 * ONE_LSB)
            fail($sformatf("late moved the code from %0d to %0d", start_value, accumulator()));
    endtask

    task automatic test_step_reduction();
        int expected[17] = '{4096, 4096, 4096, -4096, 2048, -1024, 512, -256, 128, -64, 64, -16, 16, -4, 4, -1, 1};
        int previous;
        int change;
        int changes;

        // Three early decisions are already in the retiming pipeline when the
        // loop closes, and every later one reverses. The reductions into
        // stages 1, 2 and 3 restart from the midpoint of the pair's reversals,
        // which is half a step away here (within the one-LSB hold into 3).
        follow_model = 1'b0;
        early        = 1'b1;
        start_preset(8'd128, 3'd0, 3'd6);
        previous = accumulator();
        changes  = 0;
        early    = 1'b0;
        for (int cycle = 0; cycle < 48 && changes < 17; cycle++) begin
            @(posedge ref_clk);
            #1;
            change   = accumulator() - previous;
            previous = accumulator();
            if (change != 0) begin
                if (change != expected[changes])
                    fail($sformatf("reversal step %0d is %0d, expected %0d", changes, change, expected[changes]));
                changes++;
                if (tracking !== (changes >= 15))
                    fail($sformatf("tracking %b after %0d decisions", tracking, changes));
            end
            early = ~early;
        end
        if (changes != 17)
            fail($sformatf("only %0d accumulator changes", changes));

        // Handover then one-sign decisions
        early = 1'b1;
        repeat (3) @(posedge ref_clk);
        #2;
        previous = accumulator();
        repeat (64) begin
            @(posedge ref_clk);
            #2;
            if (accumulator() - previous != 1)
                fail($sformatf("tracking step %0d", accumulator() - previous));
            previous = accumulator();
        end
        if (tracking !== 1'b1 || stage !== 3'd6)
            fail("tracking lost during one-sign decisions");
    endtask

    // The accumulator stops at codes 1 and 253, so the modulator output never
    // clips and its mean stays on the code.
    task automatic test_clamp();
        int previous;
        int wrong;

        follow_model = 1'b0;
        early        = 1'b1;
        start_preset(8'd250, 3'd0, 3'd0);
        previous     = accumulator();
        wrong        = 0;
        repeat (600) begin
            @(posedge ref_clk);
            #2;
            if (accumulator() < previous || accumulator() > CODE_MAX)
                wrong++;
            previous = accumulator();
        end
        if (wrong != 0 || accumulator() != CODE_MAX || fine !== 8'd253)
            fail($sformatf("top clamp: %0d bad cycles, accumulator %0d, fine %0d", wrong, accumulator(), fine));

        early = 1'b0;
        wrong = 0;
        repeat (600) begin
            @(posedge ref_clk);
            #2;
            if (accumulator() > previous || accumulator() < CODE_MIN)
                wrong++;
            previous = accumulator();
        end
        if (wrong != 0 || accumulator() != CODE_MIN || fine !== 8'd1)
            fail($sformatf("bottom clamp: %0d bad cycles, accumulator %0d, fine %0d", wrong, accumulator(), fine));
    endtask

    // A raise goes back one stage, never past the floor (stage 2 here), and a
    // carry moves the code by CARRY_LSB (38) LSB against the coarse step.
    task automatic test_raise_and_carry();
        int previous_code;

        follow_model = 1'b0;
        early        = 1'b1;
        start_preset(8'd128, 3'd3, 3'd5);
        @(negedge ref_clk);
        raise = 1'b1;
        @(negedge ref_clk);
        raise = 1'b0;
        if (stage !== 3'd2)
            fail($sformatf("raise from stage 3 gave stage %0d", stage));
        @(negedge ref_clk);
        raise = 1'b1;
        @(negedge ref_clk);
        raise = 1'b0;
        if (stage !== 3'd2)
            fail($sformatf("raise at the floor gave stage %0d", stage));

        previous_code   = accumulator();
        carry_up = 1'b1;
        @(negedge ref_clk);
        carry_up = 1'b0;
        if (accumulator() != previous_code - 38 * ONE_LSB)
            fail($sformatf("carry up moved the code by %0d", accumulator() - previous_code));
        previous_code     = accumulator();
        carry_down = 1'b1;
        @(negedge ref_clk);
        carry_down = 1'b0;
        if (accumulator() != previous_code + 38 * ONE_LSB)
            fail($sformatf("carry down moved the code by %0d", accumulator() - previous_code));

        previous_code = accumulator();
        hold   = 1'b1;
        repeat (20) @(negedge ref_clk);
        hold   = 1'b0;
        if (accumulator() != previous_code)
            fail("hold let the code move");
    endtask

    // The fast pole's release moves the code by the lift the other way, with a
    // carry of the same cycle added and the result held within 1 to 253, and
    // no decision of that cycle taken.
    task automatic shift_once(input logic signed [7:0] lsb, input bit with_carry);
        shift      = 1'b1;
        shift_lsb  = lsb;
        carry_up   = with_carry;
        @(negedge ref_clk);
        shift      = 1'b0;
        carry_up   = 1'b0;
        shift_lsb  = 8'sd0;
    endtask

    task automatic test_shift();
        int previous_code;

        follow_model = 1'b0;
        early        = 1'b1;
        start_preset(8'd160, 3'd1, 3'd5);
        previous_code = accumulator();
        shift_once(8'sd40, 1'b0);
        if (accumulator() != previous_code - 40 * ONE_LSB)
            fail($sformatf("a shift of 40 moved the code by %0d", accumulator() - previous_code));
        previous_code = accumulator();
        shift_once(-8'sd7, 1'b0);
        if (accumulator() != previous_code + 7 * ONE_LSB)
            fail($sformatf("a shift of -7 moved the code by %0d", accumulator() - previous_code));
        previous_code = accumulator();
        shift_once(8'sd5, 1'b1);
        if (accumulator() != previous_code - 43 * ONE_LSB)
            fail($sformatf("a shift of 5 with a carry up moved the code by %0d", accumulator() - previous_code));

        start_preset(8'd20, 3'd1, 3'd5);
        shift_once(8'sd40, 1'b0);
        if (accumulator() != CODE_MIN)
            fail($sformatf("a shift below code 1 left %0d", accumulator()));
        start_preset(8'd240, 3'd1, 3'd5);
        shift_once(-8'sd40, 1'b0);
        if (accumulator() != CODE_MAX)
            fail($sformatf("a shift above code 253 left %0d", accumulator()));
    endtask

    task automatic test_convergence(input logic [7:0] preset, input real goal);
        real sum_accumulator;
        real sum_fine;
        real mean_accumulator;
        real mean_fine;
        int  first_move;

        start_preset(preset, 3'd1, 3'd3);
        target        = goal;
        code_filtered = real'(preset);
        phase_lead    = 0.0;
        follow_model  = 1'b1;

        // Direction over the first 12 cycles, past the two stale decisions
        repeat (12) @(posedge ref_clk);
        #2;
        first_move = accumulator() - int'(preset) * ONE_LSB;
        if ((goal > real'(preset)) != (first_move > 0))
            fail($sformatf("preset %0d, target %.3f: first move %0d has the wrong sign", preset, goal, first_move));

        repeat (3000) @(posedge ref_clk);
        sum_accumulator = 0.0;
        sum_fine        = 0.0;
        repeat (1024) begin
            @(posedge ref_clk);
            #2;
            sum_accumulator += real'(accumulator()) / ONE_LSB;
            sum_fine        += real'(fine);
        end
        mean_accumulator = sum_accumulator / 1024.0;
        mean_fine        = sum_fine / 1024.0;
        $display("convergence from %0d to %.3f: mean code %.4f, mean fine %.4f, stage %0d, tracking %b",
                 preset, goal, mean_accumulator, mean_fine, stage, tracking);
        if (tracking !== 1'b1)
            fail("not tracking after convergence");
        if (mean_accumulator - goal > 1.0 / 8 || goal - mean_accumulator > 1.0 / 8)
            fail($sformatf("mean code %.4f off target %.4f", mean_accumulator, goal));
        if (mean_fine - mean_accumulator > 1.0 / 64 || mean_accumulator - mean_fine > 1.0 / 64)
            fail($sformatf("mean fine %.4f differs from mean code %.4f", mean_fine, mean_accumulator));
    endtask

    task automatic test_modulator_mean(input int fraction);
        real sum_out;
        real mean;

        modulator_reset_n  = 1'b0;
        modulator_integer  = 8'd100;
        modulator_fraction = 12'(fraction);
        repeat (2) @(posedge ref_clk);
        #3;
        modulator_reset_n = 1'b1;
        repeat (16) @(posedge ref_clk);
        sum_out = 0.0;
        repeat (1024) begin
            @(posedge ref_clk);
            #2;
            sum_out += real'(modulator_out);
        end
        mean = sum_out / 1024.0 - 100.0;
        $display("modulator fraction %0d/4096: mean %.5f LSB, error %.5f LSB",
                 fraction, mean, mean - real'(fraction) / 4096.0);
        if (mean - real'(fraction) / 4096.0 > 1.0 / 64 || real'(fraction) / 4096.0 - mean > 1.0 / 64)
            fail($sformatf("modulator mean %.5f for fraction %0d/4096", mean, fraction));

        // The phase and the telescoped dither leave the 1024-cycle sum within about
        // one code, so an error above 2/1024 LSB shows a biased dither that would
        // still pass the 1/64 limit.
        if (mean - real'(fraction) / 4096.0 > 2.0 / 1024 || real'(fraction) / 4096.0 - mean > 2.0 / 1024)
            fail($sformatf("modulator bias %.5f LSB for fraction %0d/4096", mean - real'(fraction) / 4096.0, fraction));
    endtask

    task automatic test_modulator_full_scale();
        int wrong;
        modulator_integer  = 8'd255;
        modulator_fraction = 12'd4095;
        wrong = 0;
        repeat (1024) begin
            @(posedge ref_clk);
            #2;
            if (modulator_out !== 8'd255)
                wrong++;
        end
        if (wrong != 0)
            fail($sformatf("modulator left 255 on %0d cycles at full scale", wrong));
    endtask

    task automatic test_reset_in_operation();
        start_preset(8'd129, 3'd1, 3'd3);
        target        = 130.3;
        code_filtered = 129.0;
        phase_lead    = 0.0;
        follow_model  = 1'b1;
        repeat (300) @(posedge ref_clk);
        #13;
        reset_n = 1'b0;
        #1;
        check_outputs("reset asserted in operation");
        if (fine !== 8'd128 || code_integer !== 8'd128 || stage !== 3'd0 || tracking !== 1'b0)
            fail("reset values in operation");
        repeat (3) @(posedge ref_clk);
        #11;
        reset_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        #2;
        check_outputs("after reset release");
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    initial begin
        test_reset_at_power_up();
        test_sign();
        test_step_reduction();
        test_clamp();
        test_raise_and_carry();
        test_shift();
        test_convergence(8'd128, 130.3);
        test_convergence(8'd132, 130.3);
        test_modulator_mean(65);
        test_modulator_mean(2048);
        test_modulator_mean(4029);
        test_modulator_full_scale();
        test_reset_in_operation();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "integral path testbench failed");
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "testbench timed out");
    end

endmodule
