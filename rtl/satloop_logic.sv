// ==============================================================================
// satloop_logic.sv    Loop logic top level, reference clock domain
// ==============================================================================

module satloop_logic #(
    parameter int GATE_STAGE = 3
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       fb,
    input  logic       pre_count,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic       preset_en,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_coarse,
    input  logic [7:0] preset_fine,
    input  logic [8:0] preset_gain,
    output logic [7:0] fine,
    output logic [5:0] coarse,
    output logic [2:0] band,
    output logic [2:0] isel,
    output logic [3:0] p,
    output logic       s,
    output logic       gate_en,
    output logic       locked,
    output logic [2:0] stage,
    output logic       pfd_hold,
    output logic       force_up,
    output logic       force_down,
    output logic       vint_fast
);

    // One coarse step of the DAC in fine LSB, the ratio of its unit sinks:
    // 12.5 uA a coarse unit against 5.8 uA for 16 fine LSB, each a source
    // over its own degeneration (W/L 2.35 and resistor 2.25 times the fine
    // unit's), so 36 to 38 LSB with the switches' drop. The DAC bench reads
    // the step at the carries as 36.8 to 38.4 fine LSB at tt, ss, ff and the
    // crossings, the binary carries (31 to 32) lowest, so a carry lands
    // within 1.3 LSB.
    localparam int CARRY_LSB = 38;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [1:0]  preset_sync;
    logic        preset_en_synced;

    logic        ctrl_enable;
    logic        ctrl_recalibrate;
    logic        ctrl_hold;
    logic        ctrl_override;
    logic        ctrl_ungated;
    logic [4:0]  n;
    logic        n_written;
    logic [2:0]  stage_first;
    logic [2:0]  stage_last;
    logic [2:0]  band_value;
    logic [5:0]  coarse_value;
    logic        busy;
    logic        lost_event;
    logic        cal_fail_event;

    logic [2:0]  rise_count;
    logic [5:0]  pre_edges;
    logic        decision_valid;
    logic        decision_early;
    logic        integral_load;
    logic [7:0]  integral_load_code;
    logic        loop_closed;
    logic        raise;
    logic [2:0]  stage_floor;
    logic [2:0]  stage_ceiling;
    logic        carry_up;
    logic        release_shift;
    logic signed [7:0] release_lsb;
    logic        carry_down;
    logic        reversal;
    logic        tracking;
    logic [7:0]  code_integer;
    logic [11:0] code_fraction;
    logic [7:0]  fine_modulated;
    logic [5:0]  coarse_held;
    logic [2:0]  band_held;
    logic        modulator_live;
    logic        freeze;
    logic        integral_hold;

    // ---------------------------------------------------------------------------
    // Reset and preset synchronisers
    // ---------------------------------------------------------------------------
    // The preset chain is cleared by rst_n itself, so it is valid on the first
    // cycle after the internal reset is released.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync  <= 2'b00;
            preset_sync <= 2'b00;
        end else begin
            reset_sync  <= {reset_sync[0], 1'b1};
            preset_sync <= {preset_sync[0], preset_en};
        end
    end

    assign reset_n          = reset_sync[1];
    assign preset_en_synced = preset_sync[1];

    // ---------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------
    // The register block leaves reset with rst_n itself, so a write in the
    // first cycles after release is kept. Its flops hold their value unless
    // written, so the release needs no synchroniser.
    registers register_block (
        .clk            (ref_clk),
        .reset_n        (rst_n),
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
        .stage_first    (stage_first),
        .stage_last     (stage_last),
        .band_value     (band_value),
        .coarse_value   (coarse_value),
        .locked         (locked),
        .busy           (busy),
        .lost_event     (lost_event),
        .cal_fail_event (cal_fail_event),
        .fine_now       (code_integer),
        .coarse_now     (coarse_held),
        .band_now       (band_held)
    );

    // ---------------------------------------------------------------------------
    // Counts and decision
    // ---------------------------------------------------------------------------
    fb_counter feedback_counter (
        .clk        (ref_clk),
        .reset_n    (reset_n),
        .fb         (fb),
        .rise_count (rise_count)
    );

    pre_counter prescaler_counter (
        .clk        (ref_clk),
        .reset_n    (reset_n),
        .pre_count  (pre_count),
        .edge_count (pre_edges)
    );

    decision decision_capture (
        .clk          (ref_clk),
        .reset_n      (reset_n),
        .early        (early),
        .valid        (decision_valid),
        .early_synced (decision_early)
    );

    // ---------------------------------------------------------------------------
    // Integral path
    // ---------------------------------------------------------------------------
    integral #(
        .CARRY_LSB  (CARRY_LSB),
        .GATE_STAGE (GATE_STAGE)
    ) integrator (
        .clk            (ref_clk),
        .reset_n        (reset_n),
        .load           (integral_load),
        .load_code      (integral_load_code),
        .stage_first    (stage_first),
        .stage_last     (stage_last),
        .stage_floor    (stage_floor),
        .stage_ceiling  (stage_ceiling),
        .enable         (loop_closed),
        .hold           (integral_hold),
        .raise          (raise),
        .carry_up       (carry_up),
        .carry_down     (carry_down),
        .shift          (release_shift),
        .shift_lsb      (release_lsb),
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
        .enable        (loop_closed),
        .code_integer  (code_integer),
        .code_fraction (code_fraction),
        .code_out      (fine_modulated)
    );

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------
    sequencer #(
        .CARRY_LSB  (CARRY_LSB),
        .GATE_STAGE (GATE_STAGE)
    ) control (
        .clk                (ref_clk),
        .reset_n            (reset_n),
        .enable             (ctrl_enable),
        .recalibrate        (ctrl_recalibrate),
        .n_written          (n_written),
        .n                  (n),
        .hold               (ctrl_hold),
        .band_override      (ctrl_override),
        .band_value         (band_value),
        .coarse_value       (coarse_value),
        .ungated            (ctrl_ungated),
        .preset_en          (preset_en_synced),
        .preset_band        (preset_band),
        .preset_coarse      (preset_coarse),
        .preset_fine        (preset_fine),
        .preset_gain        (preset_gain),
        .rise_count         (rise_count),
        .pre_edges          (pre_edges),
        .decision_valid     (decision_valid),
        .decision_early     (decision_early),
        .code_integer       (code_integer),
        .stage              (stage),
        .reversal           (reversal),
        .tracking           (tracking),
        .integral_load      (integral_load),
        .integral_load_code (integral_load_code),
        .loop_closed        (loop_closed),
        .raise              (raise),
        .stage_floor        (stage_floor),
        .stage_ceiling      (stage_ceiling),
        .carry_up           (carry_up),
        .carry_down         (carry_down),
        .release_shift      (release_shift),
        .release_lsb        (release_lsb),
        .coarse             (coarse_held),
        .band               (band_held),
        .isel               (isel),
        .p                  (p),
        .s                  (s),
        .gate_en            (gate_en),
        .locked             (locked),
        .busy               (busy),
        .lost_event         (lost_event),
        .cal_fail_event     (cal_fail_event),
        .pfd_hold           (pfd_hold),
        .force_up           (force_up),
        .force_down         (force_down),
        .vint_fast          (vint_fast),
        .freeze             (freeze)
    );

    assign integral_hold = ctrl_hold || freeze;

    // ---------------------------------------------------------------------------
    // Preset codes
    // ---------------------------------------------------------------------------
    // Until the modulator carries the loaded code, the preset goes straight to
    // the DAC and the band bank, through reset too, so vint never moves towards
    // the reset codes in the first cycles of a run that starts from presets.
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
