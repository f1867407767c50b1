// ==============================================================================
// tb_reset.sv    Reset test: no unknown output after reset
// ==============================================================================

`timescale 1ns / 1ps

module tb_reset;

    localparam real REF_PERIOD = 40.0;
    localparam int  ROUNDS     = 8;
    localparam int  SEED       = 20261;

    logic       ref_clk       = 1'b0;
    logic       rst_n;
    logic       early;
    logic       fb;
    logic       pre_count;
    logic       reg_we;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       preset_en;
    logic [2:0] preset_band;
    logic [5:0] preset_coarse;
    logic [7:0] preset_fine;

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

    int  unknown_outputs = 0;
    int  checked_cycles  = 0;
    bit  checking        = 1'b0;
    bit  running         = 1'b0;
    real fb_half_period  = 20.0;
    int  seed            = SEED;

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

    // ---------------------------------------------------------------------------
    // Output check
    // ---------------------------------------------------------------------------
    // Every output bit is checked on its own, 1 ns after each edge of ref.
    task automatic check_outputs();
        logic [41:0] outputs;
        outputs = {reg_rdata, fine, coarse, band, isel, p, s, gate_en, locked, stage,
                   pfd_hold, force_up, force_down, vint_fast};
        for (int index = 0; index < 42; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("UNKNOWN %.1f ns: output bit %0d of %b", $realtime, index, outputs);
            end
        end
        checked_cycles++;
    endtask

    always @(ref_clk) begin
        #1;
        if (checking)
            check_outputs();
    end

    // ---------------------------------------------------------------------------
    // Random stimulus
    // ---------------------------------------------------------------------------
    // fb runs at a random rate near the reference and early follows the
    // reference edge's sample of it, as the retiming flop would give. The
    // prescaler's output runs ten times faster.
    always begin
        #(fb_half_period);
        if (running)
            fb = ~fb;
    end

    always begin
        #(fb_half_period / 10.0);
        if (running)
            pre_count = ~pre_count;
    end

    always @(posedge ref_clk) begin
        if (running) begin
            early = fb;
            if ($urandom(seed) % 64 == 0)
                fb_half_period = 12.0 + real'($urandom(seed) % 1600) / 100.0;
        end
    end

    task automatic random_writes(input int cycles);
        repeat (cycles) begin
            @(negedge ref_clk);
            reg_we    = ($urandom(seed) % 8 == 0);
            reg_addr  = 3'($urandom(seed));
            reg_wdata = 8'($urandom(seed));
        end
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic random_inputs();
        preset_en     = ($urandom(seed) % 4 == 0);
        preset_band   = 3'($urandom(seed));
        preset_coarse = 6'($urandom(seed));
        preset_fine   = 8'($urandom(seed));
        reg_addr      = 3'($urandom(seed));
    endtask

    // ---------------------------------------------------------------------------
    // Rounds
    // ---------------------------------------------------------------------------
    // Round 0 asserts reset on the unknown power-up state. Every later round
    // first runs the logic for a random time with random register writes, so
    // reset meets a different state each time.
    initial begin
        rst_n     = 1'bx;
        early     = 1'bx;
        fb        = 1'bx;
        pre_count = 1'bx;
        reg_we    = 1'bx;
        reg_addr  = 3'bx;
        reg_wdata = 8'bx;
        random_inputs();
        #7;

        for (int round = 0; round < ROUNDS; round++) begin
            if (round > 0) begin
                running = 1'b1;
                random_writes(200 + $urandom(seed) % 3000);
            end

            // reset asserted between edges, inputs known from here on
            #($urandom(seed) % 37);
            rst_n  = 1'b0;
            reg_we = 1'b0;
            early  = 1'b0;
            if (fb !== 1'b1)
                fb = 1'b0;
            if (pre_count !== 1'b1)
                pre_count = 1'b0;
            random_inputs();
            running  = 1'b1;
            #1;
            checking = 1'b1;
            check_outputs();

            repeat (2 + $urandom(seed) % 4) @(posedge ref_clk);
            #($urandom(seed) % 37);
            rst_n = 1'b1;

            random_writes(1500);
            checking = 1'b0;
        end

        $display("rounds = %0d", ROUNDS);
        $display("checked_cycles = %0d", checked_cycles);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
