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
    localparam int  ONE_LSB       = 1024;
    localparam int  CODE_MAX      = 256 * ONE_LSB - 1;

    logic       ref_clk       = 1'b0;
    logic       rst_n         = 1'b1;
    logic       early         = 1'b0;
    logic [4:0] n             = 5'd20;
    logic       fb            = 1'b0;
    logic       reg_we        = 1'b0;
    logic [2:0] reg_addr      = 3'd0;
    logic [7:0] reg_wdata     = 8'd0;
    logic [7:0] reg_rdata;
    logic [2:0] preset_band   = 3'd2;
    logic [5:0] preset_coarse = 6'd17;
    logic [7:0] preset_fine   = 8'd128;
    logic       preset_en     = 1'b0;
    logic [2:0] stage_start   = 3'd0;
    logic [2:0] stage_last    = 3'd0;

    logic [7:0] fine;
    logic [5:0] coarse;
    logic [2:0] band;
    logic [2:0] isel;
    logic [3:0] p;
    logic       s;
    logic       gate_en;
    logic       tracking;
    logic       locked;
    logic [2:0] stage;

    int  failures        = 0;
    int  unknown_outputs = 0;
    bit  check_known     = 1'b0;
    bit  follow_model    = 1'b0;
    real target          = 128.0;
    real code_filtered   = 128.0;
    real phase_lead      = 0.0;

    satloop_logic dut (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .early         (early),
        .fb            (fb),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .preset_band   (preset_band),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .preset_en     (preset_en),
        .fine          (fine),
        .coarse        (coarse),
        .band          (band),
        .isel          (isel),
        .p             (p),
        .s             (s),
        .gate_en       (gate_en),
        .locked        (locked),
        .stage         (stage)
    );

    assign tracking = dut.tracking;

    // Register writes follow the settings
    always @(n or stage_start or stage_last) begin
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = 3'd1;
        reg_wdata = {3'd0, n};
        @(negedge ref_clk);
        reg_addr  = 3'd2;
        reg_wdata = {2'd0, stage_last, stage_start};
        @(negedge ref_clk);
        reg_we    = 1'b0;
    end

    // Stand-alone modulator for the mean checks
    logic       modulator_reset_n = 1'b0;
    logic [7:0] modulator_integer = 8'd100;
    logic [9:0] modulator_fraction = 10'd0;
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
        return int'(dut.integrator.accumulator);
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
        if ((^{fine, coarse, band, isel, p, s, gate_en, tracking}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("UNKNOWN %.1f ns (%s): fine=%b coarse=%b band=%b isel=%b p=%b s=%b gate_en=%b tracking=%b",
                         $realtime, where, fine, coarse, band, isel, p, s, gate_en, tracking);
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
        preset_en = 1'b0;
        repeat (4) @(posedge ref_clk);
        #3;
        preset_fine = code;
        stage_start = first;
        stage_last  = last;
        preset_en   = 1'b1;
        wait (dut.loop_closed === 1'b1);
        #1;
        if (accumulator() != int'(code) * ONE_LSB)
            fail($sformatf("preset load: accumulator %0d, expected %0d", accumulator(), int'(code) * ONE_LSB));
        if (band !== preset_band || coarse !== preset_coarse)
            fail($sformatf("preset band %0d coarse %0d", band, coarse));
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
        rst_n       = 1'b0;
        check_known = 1'b1;
        #1;
        check_outputs("reset asserted before any clock");
        if (fine !== 8'd128 || coarse !== 6'd32 || band !== 3'd4 || gate_en !== 1'b0 || tracking !== 1'b0)
            fail("reset values");
        repeat (3) @(posedge ref_clk);
        #7;
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #2;
        if (isel !== 3'd4 || p !== 4'd10 || s !== 1'b0)
            fail($sformatf("N = 20 gives isel %0d p %0d s %0d", isel, p, s));
    endtask

    task automatic test_divider_settings();
        int expected;
        for (int value = 10; value <= 22; value++) begin
            n = 5'(value);
            repeat (6) @(posedge ref_clk);
            #2;
            expected = (value < 12 || value > 20) ? 20 : value;
            if (p !== 4'(expected / 2) || s !== 1'(expected % 2) || isel !== 3'((expected - 12) / 2))
                fail($sformatf("N write %0d gives p %0d s %0d isel %0d", value, p, s, isel));
        end
        n = 5'd20;
        repeat (6) @(posedge ref_clk);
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
        int expected[13] = '{1024, -1024, 1024, -256, 256, -64, 64, -16, 16, -4, 4, -1, 1};
        int previous;
        int change;
        int changes;

        // The two decisions already in the retiming pipeline are early, so the
        // first applied decision is early and every later one reverses.
        follow_model = 1'b0;
        early        = 1'b1;
        start_preset(8'd128, 3'd0, 3'd5);
        previous = accumulator();
        changes  = 0;
        early    = 1'b0;
        for (int cycle = 0; cycle < 40 && changes < 13; cycle++) begin
            @(posedge ref_clk);
            #1;
            change   = accumulator() - previous;
            previous = accumulator();
            if (change != 0) begin
                if (change != expected[changes])
                    fail($sformatf("reversal step %0d is %0d, expected %0d", changes, change, expected[changes]));
                changes++;
                if (tracking !== (changes >= 11))
                    fail($sformatf("tracking %b after %0d decisions", tracking, changes));
            end
            early = ~early;
        end
        if (changes != 13)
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
        if (tracking !== 1'b1 || dut.integrator.stage !== 3'd5)
            fail("tracking lost during one-sign decisions");
    endtask

    // The fine code lags the accumulator by one cycle and can carry up to two
    // codes, which sets the bounds of the wrap checks.
    task automatic test_clamp();
        int previous;
        int wrong;

        follow_model = 1'b0;
        early        = 1'b1;
        start_preset(8'd250, 3'd0, 3'd0);
        previous     = accumulator();
        wrong        = 0;
        repeat (2000) begin
            @(posedge ref_clk);
            #2;
            if (accumulator() < previous || int'(fine) + 2 < accumulator() / ONE_LSB)
                wrong++;
            if (accumulator() == CODE_MAX && fine !== 8'd255)
                wrong++;
            previous = accumulator();
        end
        if (wrong != 0 || accumulator() != CODE_MAX || fine !== 8'd255)
            fail($sformatf("top clamp: %0d bad cycles, accumulator %0d, fine %0d", wrong, accumulator(), fine));

        early = 1'b0;
        wrong = 0;
        repeat (2000) begin
            @(posedge ref_clk);
            #2;
            if (accumulator() > previous || int'(fine) > accumulator() / ONE_LSB + 3)
                wrong++;
            if (accumulator() == 0 && fine > 8'd1)
                wrong++;
            previous = accumulator();
        end
        if (wrong != 0 || accumulator() != 0 || fine > 8'd1)
            fail($sformatf("bottom clamp: %0d bad cycles, accumulator %0d, fine %0d", wrong, accumulator(), fine));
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
                 preset, goal, mean_accumulator, mean_fine, dut.integrator.stage, tracking);
        if (tracking !== 1'b1 || gate_en !== 1'b1)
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
        modulator_fraction = 10'(fraction);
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
        $display("modulator fraction %0d/1024: mean %.5f LSB, error %.5f LSB",
                 fraction, mean, mean - real'(fraction) / 1024.0);
        if (mean - real'(fraction) / 1024.0 > 1.0 / 64 || real'(fraction) / 1024.0 - mean > 1.0 / 64)
            fail($sformatf("modulator mean %.5f for fraction %0d/1024", mean, fraction));

        // The phase and the telescoped dither leave the 1024-cycle sum within about
        // one code, so an error above 2/1024 LSB shows a biased dither that would
        // still pass the 1/64 limit.
        if (mean - real'(fraction) / 1024.0 > 2.0 / 1024 || real'(fraction) / 1024.0 - mean > 2.0 / 1024)
            fail($sformatf("modulator bias %.5f LSB for fraction %0d/1024", mean - real'(fraction) / 1024.0, fraction));
    endtask

    task automatic test_modulator_full_scale();
        int wrong;
        modulator_integer  = 8'd255;
        modulator_fraction = 10'd1023;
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

    // The fine output must go from the preset to the modulated code with no
    // excursion to the accumulator's earlier value as the loop closes.
    task automatic test_preset_handover();
        int low;
        int high;
        follow_model = 1'b0;
        early        = 1'b1;
        low          = 255;
        high         = 0;
        fork
            start_preset(8'd200, 3'd3, 3'd3);
            repeat (12) begin
                @(posedge ref_clk);
                #2;
                if (preset_en === 1'b1) begin
                    if (fine < low)  low  = fine;
                    if (fine > high) high = fine;
                end
            end
        join
        if (low < 199 || high > 202)
            fail($sformatf("preset handover: fine left 200 for %0d..%0d", low, high));
    endtask

    task automatic test_reset_in_operation();
        start_preset(8'd129, 3'd1, 3'd3);
        target        = 130.3;
        code_filtered = 129.0;
        phase_lead    = 0.0;
        follow_model  = 1'b1;
        repeat (300) @(posedge ref_clk);
        #13;
        rst_n = 1'b0;
        #1;
        check_outputs("reset asserted in operation");
        // with a preset enabled, reset shows the preset codes, not the reset values
        if (fine !== 8'd129 || coarse !== preset_coarse || band !== preset_band || gate_en !== 1'b0 || tracking !== 1'b0)
            fail("preset values in reset during operation");
        preset_en = 1'b0;
        #1;
        if (fine !== 8'd128 || coarse !== 6'd32 || band !== 3'd4)
            fail("reset values in operation");
        repeat (3) @(posedge ref_clk);
        #11;
        rst_n = 1'b1;
        repeat (200) @(posedge ref_clk);
        #2;
        check_outputs("after reset release");
        if (tracking !== 1'b0 && dut.loop_closed !== 1'b1)
            fail("tracking without a closed loop");
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    initial begin
        test_reset_at_power_up();
        test_divider_settings();
        test_sign();
        test_step_reduction();
        test_clamp();
        test_convergence(8'd128, 130.3);
        test_convergence(8'd132, 130.3);
        test_modulator_mean(16);
        test_modulator_mean(512);
        test_modulator_mean(1007);
        test_modulator_full_scale();
        test_preset_handover();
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
