// ==============================================================================
// tb_loop.sv    Sequencer testbench around a behavioural loop
// ==============================================================================

`timescale 1ns / 1ps

module tb_loop;

    // ---------------------------------------------------------------------------
    // Oscillator and loop figures
    // ---------------------------------------------------------------------------
    // Band 0 at 650 MHz and 1.16 between bands at coarse 32, one coarse step
    // worth 38 fine LSB of 0.13 % each (the DAC's ratio), an RL CL lag of 13
    // reference cycles, eight times shorter with the fast pole, and a
    // proportional hold range of 25 % of the output frequency, which a forced
    // pump also gives.
    localparam real REF_PERIOD   = 40.0;
    localparam real BAND_TOP     = 650.0e6;
    localparam real BAND_RATIO   = 1.16;
    localparam real FINE_SLOPE   = -0.0013;
    localparam real COARSE_FINE  = 38.0;
    localparam real LEVEL_CENTRE = 32.0 * 38.0 + 128.0;
    localparam real RLCL_CYCLES  = 13.0;
    localparam real HOLD_RANGE   = 0.25;

    logic       ref_clk   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       early     = 1'b0;
    logic       fb        = 1'b0;
    logic       pre_count = 1'b0;
    logic       reg_we    = 1'b0;
    logic [2:0] reg_addr  = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       preset_en = 1'b0;
    logic [2:0] preset_band   = 3'd2;
    logic [5:0] preset_coarse = 6'd30;
    logic [7:0] preset_fine   = 8'd200;
    logic [7:0] reg_rdata;
    logic [7:0] fine;
    logic [5:0] coarse;
    logic [2:0] band;
    logic [2:0] isel;
    logic [3:0] p;
    logic       s;
    logic       gate_en;
    logic       locked;
    logic [2:0] stage;
    logic       pfd_hold;
    logic       force_up;
    logic       force_down;
    logic       vint_fast;
    logic [4:0] n_check     = 5'd20;
    logic [5:0] coarse_home = 6'd0;
    logic [2:0] isel_expected;

    int  failures      = 0;
    real ladder_scale  = 1.0;
    real level         = LEVEL_CENTRE;
    real pfd_state     = 0.0;
    real fb_phase      = 0.0;
    real output_hz     = 0.0;
    real worst_gated   = 0.0;
    bit  check_gated   = 1'b0;
    int  gated_misses  = 0;

    pump_setting expected_table (
        .gain (dut.control.gain),
        .n    (n_check),
        .band (band),
        .isel (isel_expected)
    );

    satloop_logic dut (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .early         (early),
        .fb            (fb),
        .pre_count     (pre_count),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .preset_en     (preset_en),
        .preset_band   (preset_band),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .fine          (fine),
        .coarse        (coarse),
        .band          (band),
        .isel          (isel),
        .p             (p),
        .s             (s),
        .gate_en       (gate_en),
        .locked        (locked),
        .stage         (stage),
        .pfd_hold      (pfd_hold),
        .force_up      (force_up),
        .force_down    (force_down),
        .vint_fast     (vint_fast)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %.1f ns: %s", $realtime, message);
    endtask

    // ---------------------------------------------------------------------------
    // Behavioural ring, divider and proportional path
    // ---------------------------------------------------------------------------
    function automatic real ring_hz();
        return ladder_scale * BAND_TOP / (BAND_RATIO ** real'(band))
             * $exp(FINE_SLOPE * (level - LEVEL_CENTRE));
    endfunction

    // The flop reads fb's level at ref's rising edge, which is early when fb
    // leads by less than half a period. The phase-frequency detector slips a
    // cycle at an error of one period, which keeps its state and fb's phase
    // an exact number of cycles apart. Held in reset it follows fb's phase
    // and gives no current unless the pump is forced. The prescaler's edges
    // are spread evenly, P of them a fb cycle.
    always @(posedge ref_clk) begin
        real divide;
        real advance;
        real start;
        early = fb;
        #0.001;

        level     = level + (real'(coarse) * COARSE_FINE + real'(fine) - level)
                          / (vint_fast ? RLCL_CYCLES / 8.0 : RLCL_CYCLES);
        divide    = 2.0 * real'(p) + real'(s);
        if (pfd_hold)
            output_hz = ring_hz() * (1.0 + HOLD_RANGE * (real'(force_up) - real'(force_down)));
        else
            output_hz = ring_hz() * (1.0 - HOLD_RANGE * pfd_state);
        advance   = output_hz / divide * REF_PERIOD * 1.0e-9;
        pfd_state = pfd_state + advance - 1.0;
        pfd_state = (pfd_state > 1.0) ? pfd_state - 1.0 : (pfd_state < -1.0) ? pfd_state + 1.0 : pfd_state;
        if (pfd_hold)
            pfd_state = (fb_phase + advance) - $floor(fb_phase + advance + 0.5);
        start     = fb_phase;
        fb_phase  = fb_phase + advance;

        if (check_gated && gate_en) begin
            real error;
            error = (output_hz / divide - 25.0e6) / 25.0e6;
            if (error < 0.0)
                error = -error;
            if (error > worst_gated)
                worst_gated = error;
            if (error > 1.0e-3) begin
                gated_misses++;
                if (gated_misses <= 5)
                    $display("gated cycle at %.1f ns off by %.3f %%", $realtime, error * 100.0);
            end
        end

        // fb edges at every half cycle of its phase within this period
        fork begin
            real edge_phase;
            real last_time;
            last_time  = 0.0;
            edge_phase = $floor(start * 2.0 + 1.0) / 2.0;
            while (edge_phase <= start + advance) begin
                real at;
                at = (edge_phase - start) / advance * (REF_PERIOD - 0.002);
                #(at - last_time);
                last_time = at;
                fb = ($floor(edge_phase * 2.0 + 0.5) % 2.0 == 0.0);
                edge_phase = edge_phase + 0.5;
            end
        end join_none

        fork begin
            real edge_phase;
            real last_time;
            real pre_start;
            real pre_advance;
            last_time   = 0.0;
            pre_start   = start * real'(p);
            pre_advance = advance * real'(p);
            edge_phase  = $floor(pre_start * 2.0 + 1.0) / 2.0;
            while (edge_phase <= pre_start + pre_advance) begin
                real at;
                at = (edge_phase - pre_start) / pre_advance * (REF_PERIOD - 0.002);
                #(at - last_time);
                last_time = at;
                pre_count = ($floor(edge_phase * 2.0 + 0.5) % 2.0 == 0.0);
                edge_phase = edge_phase + 0.5;
            end
        end join_none
    end

    // ---------------------------------------------------------------------------
    // Register access
    // ---------------------------------------------------------------------------
    task automatic write_register(input logic [2:0] address, input logic [7:0] value);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = value;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] value);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        value = reg_rdata;
    endtask

    function automatic real target_ratio(input int n_value);
        return (output_hz / real'(n_value)) / 25.0e6;
    endfunction

    // Cycles from now until the gate opens, or the limit
    task automatic wait_gate(input int limit, output int cycles);
        cycles = 0;
        while (gate_en !== 1'b1 && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (locked !== 1'b1 && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------
    task automatic case_cold_start();
        int cycles;
        logic [7:0] value;
        repeat (3) @(posedge ref_clk);
        #3 rst_n = 1'b1;
        check_gated = 1'b1;
        wait_gate(20000, cycles);
        $display("cold start: gate after %0d cycles, band %0d coarse %0d fine %0d", cycles, band, coarse, fine);
        if (gate_en !== 1'b1)
            fail("cold start never opened the gate");
        wait_lock(4000, cycles);
        $display("cold start: lock %0d cycles after the gate, stage %0d", cycles, stage);
        if (locked !== 1'b1)
            fail("cold start never locked");
        coarse_home = coarse;
        read_register(3'd5, value);
        if (value[0] !== 1'b1 || value[3] !== 1'b0)
            fail($sformatf("STATUS %b after lock", value));
    endtask

    task automatic case_relock(input int n_value);
        int cycles;
        int lock_cycles;
        write_register(3'd1, 8'(n_value));
        @(posedge ref_clk);
        #1;
        if (gate_en !== 1'b0)
            fail("gate still open after an N write");
        wait_gate(20000, cycles);
        wait_lock(4000, lock_cycles);
        $display("relock to N = %0d: gate after %0d cycles (%.2f us), lock %0d cycles later, band %0d coarse %0d fine %0d",
                 n_value, cycles + 2, real'(cycles + 2) * REF_PERIOD / 1000.0, lock_cycles, band, coarse, fine);
        if (gate_en !== 1'b1 || locked !== 1'b1)
            fail($sformatf("no relock to N = %0d", n_value));

        // The ring has not drifted since the cold start, so a relock must
        // leave the coarse level where that search put it.
        if (coarse > coarse_home + 6'd1 || coarse + 6'd1 < coarse_home)
            fail($sformatf("coarse level walked from %0d to %0d without drift", coarse_home, coarse));
        n_check = 5'(n_value);
        #1;
        $display("pump setting gain %0d n %0d band %0d isel %0d", dut.control.gain, n_value, band, isel);
        if (p !== 4'(n_value / 2) || s !== 1'(n_value % 2) || isel !== isel_expected)
            fail($sformatf("divider p %0d s %0d isel %0d for N = %0d band %0d", p, s, isel, n_value, band));
    endtask

    task automatic case_refused_n();
        logic [7:0] value;
        write_register(3'd1, 8'd21);
        repeat (3) @(posedge ref_clk);
        read_register(3'd1, value);
        if (value !== 8'd20)
            fail($sformatf("N read %0d after a refused write", value));
        read_register(3'd5, value);
        if (value[4] !== 1'b1)
            fail("N error not set");
        if (gate_en !== 1'b1 || locked !== 1'b1)
            fail("refused write disturbed the loop");
        write_register(3'd5, 8'h10);
        read_register(3'd5, value);
        if (value[4] !== 1'b0)
            fail("N error not cleared");
    endtask

    // A slow drift (die warming) is followed by the fine code and carried
    // into the coarse level with the gate open.
    task automatic case_drift();
        logic [5:0] coarse_before;
        int         lost_count;
        logic [7:0] value;
        coarse_before = coarse;
        lost_count    = 0;
        repeat (16000) begin
            @(posedge ref_clk);
            ladder_scale = ladder_scale * (1.0 + 1.0e-5);
            if (gate_en !== 1'b1)
                lost_count++;
        end
        read_register(3'd5, value);
        $display("drift of %.1f %%: coarse %0d to %0d, fine %0d, gate closed %0d cycles, STATUS %b",
                 (ladder_scale - 1.0) * 100.0, coarse_before, coarse, fine, lost_count, value);
        if (lost_count != 0 || value[1] !== 1'b0)
            fail("drift lost lock");
        if (coarse == coarse_before)
            fail("drift made no carry");
    endtask

    // A supply step of 0.5 % raises the step and is tracked with the gate open.
    // The step itself moves the output for the few cycles that the
    // proportional path takes, so the gated check resumes after them.
    task automatic case_supply_step();
        int closed;
        int highest;
        logic [7:0] value;
        check_gated  = 1'b0;
        ladder_scale = ladder_scale * 1.005;
        closed       = 0;
        highest      = 7;
        for (int cycle = 0; cycle < 3000; cycle++) begin
            @(posedge ref_clk);
            check_gated = (cycle >= 16);
            if (gate_en !== 1'b1)
                closed++;
            if (stage < highest)
                highest = stage;
        end
        read_register(3'd5, value);
        $display("supply step 0.5 %%: gate closed %0d cycles, highest step stage %0d, locked %b, STATUS %b",
                 closed, highest, locked, value);
        if (highest < 2)
            fail("step raised above the gate stage");
        if (locked !== 1'b1)
            fail("not locked after the supply step");
    endtask

    // A step beyond the proportional hold range slips cycles: loss of lock,
    // gate closed, and a relock.
    task automatic case_loss_of_lock();
        int cycles;
        logic [7:0] value;
        check_gated  = 1'b0;
        ladder_scale = ladder_scale * 1.3;
        cycles       = 0;
        while (gate_en === 1'b1 && cycles < 200) begin
            @(posedge ref_clk);
            cycles++;
        end
        $display("loss of lock: gate closed after %0d cycles", cycles);
        if (gate_en !== 1'b0)
            fail("gate stayed open through a 30 % step");
        read_register(3'd5, value);
        if (value[1] !== 1'b1)
            fail("lost not set");
        check_gated = 1'b1;
        wait_gate(30000, cycles);
        wait_lock(4000, cycles);
        if (locked !== 1'b1)
            fail("no relock after loss of lock");
        write_register(3'd5, 8'h02);
    endtask

    // With the ladder far below the range no band reaches: one restart with a
    // fresh coarse search, then cal_fail with the gate held closed.
    task automatic case_cal_fail();
        int cycles;
        logic [7:0] value;
        write_register(3'd5, 8'h16);
        write_register(3'd0, 8'h03);
        ladder_scale = 0.1;
        cycles = 0;
        value  = 8'd0;
        while (value[2] !== 1'b1 && cycles < 40000) begin
            read_register(3'd5, value);
            cycles++;
        end
        $display("cal_fail after %0d cycles, STATUS %b, band %0d coarse %0d", cycles, value, band, coarse);
        if (value[2] !== 1'b1)
            fail("no cal_fail");
        repeat (500) @(posedge ref_clk);
        if (gate_en !== 1'b0 || value[3] !== 1'b0)
            fail("gate open or busy after cal_fail");
    endtask

    task automatic case_recalibrate();
        int cycles;
        ladder_scale = 1.0;
        write_register(3'd0, 8'h03);
        wait_gate(40000, cycles);
        wait_lock(4000, cycles);
        if (locked !== 1'b1)
            fail("no lock after recalibrate");
    endtask

    // Band override takes BAND and COARSE without a search. The ungated bit
    // holds gate_en high, and enable low closes the gate and idles.
    task automatic case_override_ungated_enable();
        int cycles;
        logic [7:0] value;
        write_register(3'd3, 8'd2);
        write_register(3'd4, 8'd30);
        write_register(3'd0, 8'h0b);
        repeat (4) @(posedge ref_clk);
        if (band !== 3'd2 || coarse !== 6'd30 || gate_en !== 1'b0)
            fail($sformatf("override: band %0d coarse %0d gate %b", band, coarse, gate_en));
        wait_gate(4000, cycles);
        wait_lock(4000, cycles);
        if (locked !== 1'b1 || band !== 3'd2)
            fail("no lock with band override");

        write_register(3'd0, 8'h00);
        @(posedge ref_clk);
        #1;
        read_register(3'd5, value);
        if (gate_en !== 1'b0 || locked !== 1'b0 || value[3] !== 1'b0)
            fail($sformatf("enable low: gate %b locked %b STATUS %b", gate_en, locked, value));
        write_register(3'd0, 8'h10);
        @(posedge ref_clk);
        #1;
        if (gate_en !== 1'b1)
            fail("ungated bit left gate_en low");
        write_register(3'd0, 8'h01);
        wait_gate(40000, cycles);
        wait_lock(4000, cycles);
        if (locked !== 1'b1)
            fail("no lock after enable");
    endtask

    // The presets reach the outputs while reset is asserted, and the fine code
    // goes from the preset to the modulated code with no excursion as the loop
    // closes at STEP's first stage. At up to 1 LSB a cycle the code can walk
    // 4 LSB in the 8 cycles checked.
    task automatic case_preset();
        int low;
        int high;
        int cycles;
        check_gated = 1'b0;
        @(negedge ref_clk);
        rst_n         = 1'b0;
        preset_en     = 1'b1;
        preset_band   = band;
        preset_coarse = coarse;
        preset_fine   = 8'd200;
        #1;
        if (fine !== 8'd200 || coarse !== preset_coarse || band !== preset_band || gate_en !== 1'b0)
            fail($sformatf("preset in reset: fine %0d coarse %0d band %0d gate %b", fine, coarse, band, gate_en));
        repeat (3) @(posedge ref_clk);
        #3 rst_n = 1'b1;
        low  = 255;
        high = 0;
        repeat (8) begin
            @(posedge ref_clk);
            #2;
            if (fine < low)  low  = fine;
            if (fine > high) high = fine;
        end
        if (low < 196 || high > 204)
            fail($sformatf("preset handover: fine left 200 for %0d..%0d", low, high));
        if (dut.control.state != dut.control.ACQUIRE || stage !== dut.stage_first)
            fail("loop not closed at the first stage after a preset");
        wait_gate(4000, cycles);
        wait_lock(4000, cycles);
        $display("preset start: locked %b, band %0d coarse %0d fine %0d", locked, band, coarse, fine);
        if (locked !== 1'b1)
            fail("no lock from the preset codes");
        preset_en = 1'b0;
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    initial begin
        case_cold_start();
        case_relock(12);
        case_relock(20);
        case_relock(17);
        case_relock(20);
        case_refused_n();
        case_drift();
        case_supply_step();
        case_loss_of_lock();
        case_cal_fail();
        case_recalibrate();
        case_override_ungated_enable();
        case_preset();

        $display("gated worst error = %.5f %%", worst_gated * 100.0);
        if (gated_misses != 0)
            fail($sformatf("%0d gated cycles off by more than 0.1 %%", gated_misses));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
