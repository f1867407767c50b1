// ==============================================================================
// sequencer.sv    Loop sequencer, pump current and divider setting
// ==============================================================================

module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [4:0] n,
    input  logic       preset_en,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_coarse,
    input  logic [7:0] preset_fine,
    input  logic [2:0] stage_start,
    input  logic       tracking,
    output logic       integral_load,
    output logic [7:0] integral_load_code,
    output logic [2:0] integral_stage_first,
    output logic       loop_closed,
    output logic [5:0] coarse,
    output logic [2:0] band,
    output logic [2:0] isel,
    output logic [3:0] p,
    output logic       s,
    output logic       gate_en
);

    // ---------------------------------------------------------------------------
    // States
    // ---------------------------------------------------------------------------
    // The search, settle, acquire and track states are reserved for the full
    // start-up sequence and are never entered yet.
    typedef enum logic [2:0] {
        IDLE          = 3'd0,
        PRESET_TRACK  = 3'd1,
        COARSE_SEARCH = 3'd2,
        BAND_SEARCH   = 3'd3,
        SETTLE        = 3'd4,
        ACQUIRE       = 3'd5,
        TRACK         = 3'd6
    } state_t;

    localparam logic [2:0] BAND_MIDDLE   = 3'd4;
    localparam logic [5:0] COARSE_MIDDLE = 6'd32;
    localparam logic [7:0] FINE_MIDDLE   = 8'd128;
    localparam logic [4:0] N_MIN         = 5'd12;
    localparam logic [4:0] N_MAX         = 5'd20;

    state_t     state;
    state_t     state_next;
    logic [4:0] n_limited;
    logic [4:0] isel_wide;

    // ---------------------------------------------------------------------------
    // State machine
    // ---------------------------------------------------------------------------
    always_comb begin
        state_next = state;
        case (state)
            IDLE:         if (preset_en)  state_next = PRESET_TRACK;
            PRESET_TRACK: if (!preset_en) state_next = IDLE;
            default:      state_next = IDLE;
        endcase
    end

    // The accumulator is held at its load value in IDLE, so the preset and the
    // first stage are applied on the edge that closes the loop.
    always_comb begin
        integral_load        = (state == IDLE);
        integral_load_code   = preset_en ? preset_fine : FINE_MIDDLE;
        integral_stage_first = stage_start;
        loop_closed          = (state == PRESET_TRACK);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= IDLE;
            band   <= BAND_MIDDLE;
            coarse <= COARSE_MIDDLE;
        end else begin
            state <= state_next;
            if (state == IDLE) begin
                band   <= preset_en ? preset_band   : BAND_MIDDLE;
                coarse <= preset_en ? preset_coarse : COARSE_MIDDLE;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Pump current and divider
    // ---------------------------------------------------------------------------
    // N is limited to 12..20 here as well, so the counter never sees a P outside 6..10.
    always_comb begin
        n_limited = (n < N_MIN) ? N_MIN : (n > N_MAX) ? N_MAX : n;
        isel_wide = (n_limited - N_MIN) >> 1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            isel    <= 3'd4;
            p       <= 4'd10;
            s       <= 1'b0;
            gate_en <= 1'b0;
        end else begin
            isel    <= isel_wide[2:0];
            p       <= n_limited[4:1];
            s       <= n_limited[0];
            gate_en <= loop_closed && tracking;
        end
    end

endmodule
