// ==============================================================================
// satloop_logic.sv    Integral path logic, reference clock domain
// ==============================================================================

module satloop_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       fb,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic       preset_en,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_coarse,
    input  logic [7:0] preset_fine,
    output logic [7:0] fine,
    output logic [5:0] coarse,
    output logic [2:0] band,
    output logic [2:0] isel,
    output logic [3:0] p,
    output logic       s,
    output logic       gate_en,
    output logic       locked,
    output logic [2:0] stage
);

    logic [4:0] n;
    logic [2:0] stage_start;
    logic [2:0] stage_last;
    logic       tracking;
    logic       ctrl_enable, ctrl_recalibrate, ctrl_hold, ctrl_override, ctrl_ungated;
    logic       n_written;
    logic [2:0] band_value;
    logic [5:0] coarse_value;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] preset_sync;
    logic       preset_en_synced;

    logic       decision_valid;
    logic       decision_early;
    logic       integral_load;
    logic [7:0] integral_load_code;
    logic [2:0] integral_stage_first;
    logic       loop_closed;
    logic [7:0] code_integer;
    logic [9:0] code_fraction;
    logic [7:0] fine_modulated;
    logic [5:0] coarse_held;
    logic [2:0] band_held;
    logic       modulator_live;

    // ---------------------------------------------------------------------------
    // Reset and input synchronisers
    // ---------------------------------------------------------------------------
    // Only preset_en is synchronised. The presets, N and the stage limits are
    // static settings and must be stable before preset_en rises.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            preset_sync <= 2'b00;
        else
            preset_sync <= {preset_sync[0], preset_en};
    end

    assign preset_en_synced = preset_sync[1];

    registers register_block (
        .clk            (ref_clk),
        .reset_n        (reset_n),
        .write_enable   (reg_we),
        .address        (reg_addr),
        .write_data     (reg_wdata),
        .read_data      (reg_rdata),
        .enable         (ctrl_enable),
        .recalibrate    (ctrl_recalibrate),
        .hold_integral  (ctrl_hold),
        .band_override  (ctrl_override),
        .ungated        (ctrl_ungated),
        .n              (n),
        .n_written      (n_written),
        .stage_first    (stage_start),
        .stage_last     (stage_last),
        .band_value     (band_value),
        .coarse_value   (coarse_value),
        .locked         (locked),
        .busy           (!locked),
        .lost_event     (1'b0),
        .cal_fail_event (1'b0),
        .fine_now       (code_integer),
        .coarse_now     (coarse),
        .band_now       (band)
    );

    assign locked = tracking;

    // ---------------------------------------------------------------------------
    // Integral path
    // ---------------------------------------------------------------------------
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
        .load           (integral_load),
        .load_code      (integral_load_code),
        .stage_first    (integral_stage_first),
        .stage_last     (stage_last),
        .enable         (loop_closed),
        .decision_valid (decision_valid),
        .decision_early (decision_early),
        .code_integer   (code_integer),
        .code_fraction  (code_fraction),
        .stage          (stage),
        .tracking       (tracking)
    );

    sigma_delta modulator (
        .clk           (ref_clk),
        .reset_n       (reset_n),
        .enable        (loop_closed),
        .code_integer  (code_integer),
        .code_fraction (code_fraction),
        .code_out      (fine_modulated)
    );

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------
    sequencer control (
        .clk                  (ref_clk),
        .reset_n              (reset_n),
        .n                    (n),
        .preset_en            (preset_en_synced),
        .preset_band          (preset_band),
        .preset_coarse        (preset_coarse),
        .preset_fine          (preset_fine),
        .stage_start          (stage_start),
        .tracking             (tracking),
        .integral_load        (integral_load),
        .integral_load_code   (integral_load_code),
        .integral_stage_first (integral_stage_first),
        .loop_closed          (loop_closed),
        .coarse               (coarse_held),
        .band                 (band_held),
        .isel                 (isel),
        .p                    (p),
        .s                    (s),
        .gate_en              (gate_en)
    );

    // ---------------------------------------------------------------------------
    // Preset codes
    // ---------------------------------------------------------------------------
    // While the loop is open, a preset reaches the DAC and the ring at once,
    // through reset too, so vint is never pulled towards the reset codes
    // during the cycles the synchronisers take. The presets are static. The
    // modulator's register takes the loaded code one cycle after the loop
    // closes, so the preset is held for that cycle as well.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            modulator_live <= 1'b0;
        else
            modulator_live <= loop_closed;
    end

    always_comb begin
        if (preset_en && !modulator_live) begin
            fine   = preset_fine;
            coarse = preset_coarse;
            band   = preset_band;
        end else begin
            fine   = fine_modulated;
            coarse = coarse_held;
            band   = band_held;
        end
    end

endmodule
