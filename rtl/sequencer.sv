// ==============================================================================
// sequencer.sv    Start-up, open-loop search, gate and lock control
// ==============================================================================

module sequencer #(
    parameter int CARRY_LSB      = 38,
    parameter int GATE_STAGE     = 3,
    parameter int TIMEOUT        = 4096,
    parameter int RUN_LIMIT      = 128,
    parameter int LOSS_RUN       = 4096,
    parameter int BIAS_WAIT      = 256,
    parameter int FIRST_CYCLES   = 8,
    parameter int VERIFY_CYCLES  = 16,
    parameter int COARSE_CYCLES  = 8,
    parameter int FAST_WAIT      = 2,
    parameter int COARSE_WAIT    = 8,
    parameter int FORCE_WAIT     = 2,
    parameter int RELEASE_CYCLES = 28,
    parameter int LIFT_WAIT      = 64,
    parameter int PULL_LIMIT     = 32
) (
    input  logic       clk,
    input  logic       reset_n,

    input  logic       enable,
    input  logic       recalibrate,
    input  logic       n_written,
    input  logic [4:0] n,
    input  logic       hold,
    input  logic       band_override,
    input  logic [2:0] band_value,
    input  logic [5:0] coarse_value,
    input  logic       ungated,
    input  logic       preset_en,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_coarse,
    input  logic [7:0] preset_fine,
    input  logic [8:0] preset_gain,

    input  logic [2:0] rise_count,
    input  logic [5:0] pre_edges,
    input  logic       decision_valid,
    input  logic       decision_early,
    input  logic [7:0] code_integer,
    input  logic [2:0] stage,
    input  logic       reversal,
    input  logic       tracking,

    output logic       integral_load,
    output logic [7:0] integral_load_code,
    output logic       loop_closed,
    output logic       raise,
    output logic [2:0] stage_floor,
    output logic [2:0] stage_ceiling,
    output logic       carry_up,
    output logic       carry_down,
    output logic       release_shift,
    output logic signed [7:0] release_lsb,
    output logic [5:0] coarse,
    output logic [2:0] band,
    output logic [2:0] isel,
    output logic [3:0] p,
    output logic       s,
    output logic       gate_en,
    output logic       locked,
    output logic       busy,
    output logic       lost_event,
    output logic       cal_fail_event,
    output logic       pfd_hold,
    output logic       force_up,
    output logic       force_down,
    output logic       vint_fast,
    output logic       freeze
);

    // only the measuring setting and window are used here
    /* verilator lint_off UNUSEDPARAM */
    `include "pump_choice.svh"
    /* verilator lint_on UNUSEDPARAM */

    // ---------------------------------------------------------------------------
    // States and constants
    // ---------------------------------------------------------------------------
    typedef enum logic [3:0] {
        IDLE,
        COLD,
        RELOCK,
        SETTLE,
        COUNT,
        DECIDE,
        CLOSE,
        ACQUIRE,
        TRACK,
        FAIL,
        DIVIDE
    } state_t;

    typedef enum logic [3:0] {
        MODE_COARSE,
        MODE_GAIN_UP,
        MODE_GAIN_DOWN,
        MODE_SLOPE_FAST,
        MODE_SLOPE_SLOW,
        MODE_FIRST,
        MODE_VERIFY,
        MODE_OVERRIDE,
        MODE_LIFT
    } mode_t;

    localparam logic [4:0]  N_MIN         = 5'd12;
    localparam logic [4:0]  N_MAX         = 5'd20;
    localparam logic [4:0]  N_CENTRE      = 5'd15;
    localparam logic [2:0]  BAND_MIDDLE   = 3'd4;
    localparam logic [5:0]  COARSE_MIDDLE = 6'd32;
    localparam logic [7:0]  FINE_MIDDLE   = 8'd128;
    localparam logic [7:0]  CARRY_LOW     = 8'd32;
    localparam logic [7:0]  CARRY_HIGH    = 8'd223;
    localparam int          WINDOW        = 32;
    localparam int          CARRY_HOLDOFF = 63;
    localparam int          BALANCE       = 16;
    localparam int          LOPSIDED      = 1;
    localparam int          RELEASE_STAGE = 1;
    localparam logic signed [7:0] LIFT_RESET = 8'sd6;
    localparam int          LATENCY       = 3;
    localparam int          REACH_LOW     = 16;
    localparam int          REACH_HIGH    = 240;
    localparam logic [8:0]  GAIN_RESET    = 9'd96;
    localparam int          SLOPE_CYCLES  = 63;
    localparam logic [7:0]  SLOPE_FAST    = 8'd64;
    localparam logic [7:0]  SLOPE_SLOW    = 8'd192;
    localparam logic [10:0] PER_LN_RESET  = 11'd909;

    // The ladder's ratio to the powers j - 1/2 and -(j - 1/2), Q16 (1.159
    // between bands at tt)
    function automatic logic [17:0] band_above(input int j);
        case (j)
            1:       return 18'd70554;
            2:       return 18'd81772;
            3:       return 18'd94774;
            4:       return 18'd109843;
            5:       return 18'd127308;
            6:       return 18'd147550;
            default: return 18'd171010;
        endcase
    endfunction

    function automatic logic [17:0] band_below(input int j);
        case (j)
            1:       return 18'd60875;
            2:       return 18'd52524;
            3:       return 18'd45318;
            4:       return 18'd39101;
            5:       return 18'd33737;
            6:       return 18'd29109;
            default: return 18'd25115;
        endcase
    endfunction

    state_t            state;
    mode_t             mode;
    logic [2:0]        coarse_bit;
    logic [12:0]       timer;
    logic              jumped;
    logic [5:0]        window_length;
    logic [5:0]        window_count;
    logic [10:0]       edge_sum;
    logic [10:0]       count_up;
    logic [10:0]       count_fast_code;
    logic [10:0]       count_slow_code;
    logic signed [11:0] lift_count;
    logic [11:0]       lift_sum;
    logic signed [7:0] lift;
    logic              divide_lift;
    logic [10:0]       per_ln;
    logic [21:0]       divide_numerator;
    logic [11:0]       divide_denominator;
    logic [11:0]       divide_remainder;
    logic [21:0]       divide_quotient;
    logic [4:0]        divide_bit;
    logic [8:0]        gain;
    logic [2:0]        band_set;
    logic              moved;
    logic              moved_slower;
    logic              retried;
    logic [7:0]        fine_start;
    logic [7:0]        lock_code;
    logic              anchored;
    logic              searching;
    logic              fast;
    logic [4:0]        release_count;
    logic              pulling;
    logic              pull_early;
    logic              pull_seen;
    logic [5:0]        pull_count;

    logic [5:0]        monitor_count;
    logic [6:0]        rise_sum;
    logic [5:0]        early_sum;
    logic [5:0]        early_previous;
    logic              monitor_reversal;
    logic              reversal_earlier;
    logic              pulled_in;
    logic [5:0]        confirm_count;
    logic [6:0]        confirm_sum;
    logic              confirm_reversal;
    logic [5:0]        confirm_early;
    logic              confirmed;
    logic              track_held;
    logic [1:0]        reversals_seen;
    logic [11:0]       run_length;
    logic              run_early;
    logic [5:0]        carry_wait;
    logic              gate_open;
    logic              carry_up_delayed;
    logic              carry_down_delayed;

    // ---------------------------------------------------------------------------
    // Bias start-up
    // ---------------------------------------------------------------------------
    // The bias and DAC filters are bypassed after power-on until their own
    // timers release them, by 5.5 us at the slowest corner. The first search
    // waits BIAS_WAIT cycles from reset (10.24 us), so no count runs on a
    // drifting ring.
    logic [8:0] bias_count;
    logic       bias_ready;

    assign bias_ready = (bias_count == 9'(BIAS_WAIT));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            bias_count <= 9'd0;
        else if (!bias_ready)
            bias_count <= bias_count + 9'd1;
    end

    // ---------------------------------------------------------------------------
    // Divider setting
    // ---------------------------------------------------------------------------
    logic       coarse_searching;
    logic [4:0] n_search;
    logic [4:0] n_used;
    logic [3:0] p_used;

    assign n_search = coarse_searching ? N_CENTRE : n;
    assign n_used   = (n_search < N_MIN) ? N_MIN : (n_search > N_MAX) ? N_MAX : n_search;
    assign p_used   = n_used[4:1];

    // ---------------------------------------------------------------------------
    // Count evaluation
    // ---------------------------------------------------------------------------
    // Every count is made with the PFD held in reset, so it reads the ring's
    // own frequency. Its target is P edges a reference cycle.
    logic [10:0]        target;
    logic               count_fast;
    logic [21:0]        count_scaled;
    logic [21:0]        first_ratio;
    logic signed [3:0]  band_shift;
    logic signed [4:0]  band_wanted;
    logic [2:0]         band_chosen;
    logic signed [12:0] fine_offset;
    logic signed [12:0] fine_wanted;
    logic               want_slower;
    logic               want_faster;
    logic               at_end;
    logic               out_of_reach;
    logic [7:0]         fine_preset;
    logic signed [11:0] gain_difference;

    assign target     = 11'(window_length) * 11'(p_used);
    assign count_fast = (edge_sum > target);

    // Band from the first count: the ladder's bands lie nearly equal ratios
    // apart, and a fast count wants a slower band, which is a higher index.
    // The count over P edges a cycle is scaled to Q16 by one product, which
    // the verify count shares.
    assign count_scaled = 22'(edge_sum) * 22'(verify_reciprocal(p_used));
    assign first_ratio  = count_scaled * 22'(VERIFY_CYCLES / FIRST_CYCLES);

    always_comb begin
        band_shift = 4'sd0;
        for (int step_index = 1; step_index < 8; step_index++) begin
            if (first_ratio < 22'(band_below(step_index)))
                band_shift = band_shift - 4'sd1;
            if (first_ratio > 22'(band_above(step_index)))
                band_shift = band_shift + 4'sd1;
        end
    end

    assign band_wanted = $signed({2'b00, band_set}) + 5'(band_shift);
    assign band_chosen = (band_wanted < 5'sd0) ? 3'd0 : (band_wanted > 5'sd7) ? 3'd7 : band_wanted[2:0];

    // Fine preset from the verify count. With x = (c - t) / t, x - x^2 / 2
    // stands for ln(c / t) (Q16), and per_ln, the fine LSB a unit of ln f
    // measured at cold start, turns it into a code step. A fast count wants a
    // slower ring, which is a higher code.
    function automatic logic [11:0] verify_reciprocal(input logic [3:0] p_value);
        case (p_value)
            4'd6:    return 12'(65536 / (VERIFY_CYCLES * 6));
            4'd7:    return 12'(65536 / (VERIFY_CYCLES * 7));
            4'd8:    return 12'(65536 / (VERIFY_CYCLES * 8));
            4'd9:    return 12'(65536 / (VERIFY_CYCLES * 9));
            default: return 12'(65536 / (VERIFY_CYCLES * 10));
        endcase
    endfunction

    // the verify target's own product, so a count on target reads x = 0
    function automatic logic [17:0] verify_unity(input logic [3:0] p_value);
        case (p_value)
            4'd6:    return 18'(VERIFY_CYCLES * 6 * (65536 / (VERIFY_CYCLES * 6)));
            4'd7:    return 18'(VERIFY_CYCLES * 7 * (65536 / (VERIFY_CYCLES * 7)));
            4'd8:    return 18'(VERIFY_CYCLES * 8 * (65536 / (VERIFY_CYCLES * 8)));
            4'd9:    return 18'(VERIFY_CYCLES * 9 * (65536 / (VERIFY_CYCLES * 9)));
            default: return 18'(VERIFY_CYCLES * 10 * (65536 / (VERIFY_CYCLES * 10)));
        endcase
    endfunction

    logic signed [22:0] ratio_full;
    logic signed [15:0] ratio_q;
    logic signed [9:0]  ratio_coarse;
    logic [17:0]        ratio_square;
    logic signed [11:0] log_q;
    logic signed [22:0] fine_step;

    // x in Q16, clamped to 1/4, far beyond the fine code's reach, then ln in
    // Q12; x^2 / 2 needs only x to 1/512
    assign ratio_full   = $signed({1'b0, count_scaled}) - $signed({5'd0, verify_unity(p_used)});
    assign ratio_q      = (ratio_full > 23'sd16383)  ? 16'sd16383
                        : (ratio_full < -23'sd16383) ? -16'sd16383 : 16'(ratio_full);
    assign ratio_coarse = 10'(ratio_q >>> 7);
    assign ratio_square = 18'(20'(ratio_coarse) * 20'(ratio_coarse));
    assign log_q        = 12'((ratio_q - 16'(ratio_square >> 3)) >>> 4);
    assign fine_step    = 23'(log_q) * $signed({12'd0, per_ln});
    assign fine_offset  = 13'(fine_step >>> 12);

    // The verify count runs on the fast pole, whose follower feeds the parked
    // capacitors' gate leak that RL carries in tracking, so vint sits higher
    // there than the same code holds it in tracking. The preset is the code
    // the count asks for on the fast pole, where acquisition starts, and the
    // pole's release moves the code by the lift measured at cold start. Both
    // codes must lie within the fine code's reach.
    logic signed [12:0] fine_tracked;

    assign fine_wanted    = 13'sd128 + fine_offset;
    assign fine_tracked   = fine_wanted - 13'(lift);
    assign want_slower    = (fine_wanted > 13'(REACH_HIGH)) || (fine_tracked > 13'(REACH_HIGH));
    assign want_faster    = (fine_wanted < 13'(REACH_LOW)) || (fine_tracked < 13'(REACH_LOW));
    assign at_end         = want_slower ? (band_set == 3'd7) : (band_set == 3'd0);

    assign out_of_reach   = (want_slower || want_faster) && at_end;
    assign fine_preset    = (fine_wanted < 13'sd1)   ? 8'd1
                          : (fine_wanted > 13'sd253) ? 8'd253 : fine_wanted[7:0];

    assign gain_difference = $signed({1'b0, count_up}) - $signed({1'b0, edge_sum});

    // ---------------------------------------------------------------------------
    // Slope and lift quotients
    // ---------------------------------------------------------------------------
    // The slope count at fine 192 runs on the fast pole, and a count of the
    // same length at the same code follows in tracking, LIFT_WAIT cycles
    // (about four tracking time constants at ss) after the pole's release.
    // The lift in fine LSB is per_ln ln(c_fast / c_track), taken as
    // per_ln 2 (c_fast - c_track) / (c_fast + c_track), rounded: a second
    // quotient after the slope's. A 63-cycle window reads one edge as about
    // 2 LSB at tt.
    logic        per_ln_valid;
    logic [10:0] per_ln_next;
    logic [8:0]  lift_edges;
    logic [21:0] lift_numerator;
    logic [12:0] divide_trial;
    logic        divide_fits;
    logic [11:0] divide_remainder_next;
    logic [21:0] divide_quotient_next;

    assign per_ln_valid   = (divide_denominator != 12'd0) && (divide_quotient_next[21:11] == 11'd0);
    assign per_ln_next    = per_ln_valid ? divide_quotient_next[10:0] : per_ln;
    assign lift_edges     = (lift_count > 12'sd511 || lift_count < -12'sd511) ? 9'd511
                          : (lift_count < 12'sd0) ? 9'(-lift_count) : 9'(lift_count);
    assign lift_numerator = ((22'(per_ln_next) * 22'(lift_edges)) << 1) + 22'(lift_sum >> 1);

    assign divide_trial          = {divide_remainder, divide_numerator[divide_bit]};
    assign divide_fits           = (divide_trial >= {1'b0, divide_denominator});
    assign divide_remainder_next = divide_fits ? 12'(divide_trial - {1'b0, divide_denominator}) : 12'(divide_trial);

    always_comb begin
        divide_quotient_next             = divide_quotient;
        divide_quotient_next[divide_bit] = divide_fits;
    end

    // ---------------------------------------------------------------------------
    // Coarse drift correction
    // ---------------------------------------------------------------------------
    // The drift is the fine code's move since lock was declared, not its
    // offset from mid scale, which only says where the target sat in its band.
    // Carries moved the coarse level and the code together, so they need no
    // term. One coarse step is CARRY_LSB fine LSB, and DRIFT_GAIN / 256 stands
    // for 1 / CARRY_LSB (7/256 = 1/36.6 for 38).
    localparam int DRIFT_GAIN = (256 + CARRY_LSB / 2) / CARRY_LSB;

    logic signed [8:0]  drift;
    logic signed [13:0] drift_scaled;
    logic signed [5:0]  coarse_step;
    logic signed [7:0]  coarse_corrected;

    assign drift            = anchored ? $signed({1'b0, code_integer}) - $signed({1'b0, lock_code}) : 9'sd0;
    assign drift_scaled     = 14'(drift) * 14'(DRIFT_GAIN) + 14'sd128;
    assign coarse_step      = 6'(drift_scaled >>> 8);
    assign coarse_corrected = $signed({2'b00, coarse}) + 8'(coarse_step);

    // ---------------------------------------------------------------------------
    // Monitor of the closed loop
    // ---------------------------------------------------------------------------
    logic monitor_end;
    logic count_exact;
    logic balanced;
    logic gate_ready;
    logic run_full;
    logic timed_out;
    logic lost;
    logic vint_settled;

    assign monitor_end = (monitor_count == 6'(WINDOW - 1));
    assign count_exact = (rise_sum + 7'(rise_count) == 7'(WINDOW));

    // Balance is judged over two windows, because the limit cycle of a
    // noiseless loop at the tracking step can last a whole window.
    logic [6:0] early_pair;

    assign early_pair  = 7'(early_sum) + 7'(early_previous);
    assign balanced    = (early_pair >= 7'(WINDOW - BALANCE)) && (early_pair <= 7'(WINDOW + BALANCE))
                      && (monitor_reversal || reversal_earlier);

    // The fast vint pole is released before the gate stage, and the
    // confirming count waits RELEASE_CYCLES (two tracking time constants)
    // after it, so the gate never opens while vint still moves.
    assign vint_settled = !fast && (release_count == 5'(RELEASE_CYCLES));
    assign gate_ready   = ((stage >= 3'(GATE_STAGE)) || tracking) && (reversals_seen == 2'd2)
                       && vint_settled;

    // The confirming count starts when the gate stage is reached, not at the
    // next monitor window, which saves up to a window of relock time.
    logic confirm_end;
    logic confirm_exact;

    // A confirming count whose decisions are nearly all of one sign shows a
    // static phase error, held by the proportional path against the integral
    // path's remaining frequency error. Its pump pulses move single cycles by
    // more than 0.1 %, so the gate then waits for the next reversal.
    logic confirm_lopsided;

    assign confirm_end      = gate_ready && (confirm_count == 6'(WINDOW - 1));
    assign confirm_lopsided = (confirm_early < 6'(LOPSIDED)) || (confirm_early > 6'(WINDOW - LOPSIDED));
    assign confirm_exact = (confirm_sum + 7'(rise_count) == 7'(WINDOW));

    // A run of one sign raises the step by one stage. Once the gate is open it
    // stops at the gate stage, and a run that persists there for LOSS_RUN
    // decisions (64 LSB, about 8 %) is a loss of lock. Before the gate opens
    // it may go back to stage 0, which shortens a long walk from a preset
    // beyond the hold range or a slow first stage.
    logic run_long;

    assign run_full    = decision_valid && (decision_early == run_early)
                      && (run_length[6:0] == 7'(RUN_LIMIT - 1)) && (stage > stage_floor);
    assign run_long    = decision_valid && (decision_early == run_early)
                      && (run_length == 12'(LOSS_RUN - 1));
    assign stage_floor = (state == ACQUIRE) ? 3'd0 : 3'(GATE_STAGE);

    // The gate stage waits for the fast pole's release to settle
    assign stage_ceiling = (state == ACQUIRE && !vint_settled) ? 3'(GATE_STAGE - 1) : 3'd7;
    assign timed_out   = (state == ACQUIRE) && (timer == 13'(TIMEOUT - 1));
    assign lost        = (state == TRACK)
                      && ((monitor_end && !count_exact) || (locked && run_long));

    // ---------------------------------------------------------------------------
    // Next state
    // ---------------------------------------------------------------------------
    logic       slip;
    logic       slip_fast;
    logic       band_step;
    logic       fine_jump;
    logic [7:0] jump_code;

    assign slip      = (state == ACQUIRE) && monitor_end && pulled_in && !count_exact && !hold;
    assign slip_fast = (rise_sum + 7'(rise_count) > 7'(WINDOW));
    assign band_step = slip && !preset_en && !band_override
                    && (slip_fast ? (band_set != 3'd7) : (band_set != 3'd0));
    assign fine_jump = slip && !band_step && !(jumped && fine_start == (slip_fast ? 8'd253 : 8'd1));
    assign jump_code = slip_fast ? (jumped ? 8'd253 : 8'd192) : (jumped ? 8'd1 : 8'd64);

    logic start_cold;
    logic start_relock;
    logic failure;
    logic verify_done;

    // An N write during the cold coarse search or the gain and slope
    // measurements lets them finish, and the band search that follows uses
    // the new N.
    assign coarse_searching = (state == COLD)
                           || (state == DIVIDE)
                           || ((state == SETTLE || state == COUNT || state == DECIDE)
                               && (mode == MODE_COARSE || mode == MODE_GAIN_UP || mode == MODE_GAIN_DOWN
                                   || mode == MODE_SLOPE_FAST || mode == MODE_SLOPE_SLOW
                                   || mode == MODE_LIFT));
    assign start_cold       = recalibrate || (state == IDLE && enable);
    assign start_relock     = n_written && !coarse_searching;
    assign verify_done      = (state == DECIDE) && (mode == MODE_VERIFY);
    assign failure          = timed_out || (verify_done && out_of_reach)
                           || (slip && !band_step && !fine_jump);

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state              <= IDLE;
            mode               <= MODE_COARSE;
            coarse_bit         <= 3'd0;
            timer              <= 13'd0;
            window_length      <= 6'(FIRST_CYCLES);
            window_count       <= 6'd0;
            edge_sum           <= 11'd0;
            count_up           <= 11'd0;
            count_fast_code    <= 11'd0;
            count_slow_code    <= 11'd0;
            lift_count         <= 12'sd0;
            lift_sum           <= 12'd0;
            lift               <= LIFT_RESET;
            divide_lift        <= 1'b0;
            per_ln             <= PER_LN_RESET;
            divide_numerator   <= 22'd0;
            divide_denominator <= 12'd0;
            divide_remainder   <= 12'd0;
            divide_quotient    <= 22'd0;
            divide_bit         <= 5'd0;
            gain               <= GAIN_RESET;
            moved              <= 1'b0;
            moved_slower       <= 1'b0;
            retried            <= 1'b0;
            fine_start         <= FINE_MIDDLE;
            lock_code          <= FINE_MIDDLE;
            anchored           <= 1'b0;
            searching          <= 1'b0;
            jumped             <= 1'b0;
            band_set           <= BAND_MIDDLE;
            coarse             <= COARSE_MIDDLE;
            gate_open          <= 1'b0;
            locked             <= 1'b0;
            lost_event         <= 1'b0;
            cal_fail_event     <= 1'b0;
            carry_up_delayed   <= 1'b0;
            carry_down_delayed <= 1'b0;
        end else begin
            lost_event         <= 1'b0;
            cal_fail_event     <= 1'b0;
            carry_up_delayed   <= carry_up;
            carry_down_delayed <= carry_down;

            // The coarse step follows the fine recentring by one cycle, because
            // the fine code reaches the DAC through the modulator's register.
            if (carry_up_delayed && coarse != 6'd63)
                coarse <= coarse + 6'd1;
            else if (carry_down_delayed && coarse != 6'd0)
                coarse <= coarse - 6'd1;

            if (!enable) begin
                state     <= IDLE;
                searching <= 1'b0;
                gate_open <= 1'b0;
                locked    <= 1'b0;
                retried   <= 1'b0;
            end else if (start_cold || start_relock || failure || lost) begin
                gate_open <= 1'b0;
                locked    <= 1'b0;
                jumped    <= 1'b0;
                if (lost)
                    lost_event <= 1'b1;
                if (start_cold || start_relock)
                    retried <= 1'b0;

                if (failure && retried) begin
                    state          <= FAIL;
                    searching      <= 1'b0;
                    cal_fail_event <= 1'b1;
                    if (verify_done)
                        fine_start <= want_slower ? 8'd253 : 8'd1;
                    else if (slip)
                        fine_start <= slip_fast ? 8'd253 : 8'd1;
                    else
                        fine_start <= code_integer;
                end else begin
                    if (failure)
                        retried <= 1'b1;
                    if (preset_en) begin
                        band_set   <= preset_band;
                        coarse     <= preset_coarse;
                        fine_start <= preset_fine;
                        searching  <= 1'b0;
                        timer      <= 13'd0;
                        state      <= CLOSE;
                    end else if (band_override) begin
                        band_set   <= band_value;
                        coarse     <= coarse_value;
                        fine_start <= FINE_MIDDLE;
                        searching  <= 1'b1;
                        mode       <= MODE_OVERRIDE;
                        timer      <= 13'(COARSE_WAIT);
                        state      <= SETTLE;
                    end else if (start_cold || failure) begin
                        searching <= 1'b1;
                        state     <= COLD;
                    end else begin
                        searching <= 1'b1;
                        state     <= RELOCK;
                    end
                end
            end else begin
                case (state)
                    // Coarse search for the range centre
                    COLD: begin
                        anchored   <= 1'b0;
                        band_set   <= BAND_MIDDLE;
                        coarse     <= COARSE_MIDDLE;
                        coarse_bit <= 3'd5;
                        mode       <= MODE_COARSE;
                        if (bias_ready) begin
                            window_length <= 6'(COARSE_CYCLES);
                            timer         <= 13'(COARSE_WAIT + LATENCY);
                            state         <= SETTLE;
                        end
                    end

                    // Drift correction and fine to mid scale, then the first
                    // count in the band held so far
                    RELOCK: begin
                        anchored      <= 1'b0;
                        moved         <= 1'b0;
                        coarse        <= (coarse_corrected < 8'sd0)  ? 6'd0
                                       : (coarse_corrected > 8'sd63) ? 6'd63 : coarse_corrected[5:0];
                        mode          <= MODE_FIRST;
                        window_length <= 6'(FIRST_CYCLES);
                        timer         <= 13'(FAST_WAIT + LATENCY);
                        state         <= SETTLE;
                    end

                    SETTLE: begin
                        if (timer <= 13'd1) begin
                            window_count <= 6'd0;
                            edge_sum     <= 11'd0;
                            if (mode == MODE_OVERRIDE)
                                state <= CLOSE;
                            else
                                state <= COUNT;
                        end else begin
                            timer <= timer - 13'd1;
                        end
                    end

                    COUNT: begin
                        edge_sum     <= edge_sum + 11'(pre_edges);
                        window_count <= window_count + 6'd1;
                        if (window_count == window_length - 6'd1)
                            state <= DECIDE;
                    end

                    DECIDE: begin
                        state <= SETTLE;
                        case (mode)
                            MODE_COARSE: begin
                                if (!count_fast)
                                    coarse[coarse_bit] <= 1'b0;
                                if (coarse_bit == 3'd0) begin
                                    mode          <= MODE_GAIN_UP;
                                    window_length <= 6'(GAIN_CYCLES);
                                    timer         <= 13'(FAST_WAIT + LATENCY);
                                end else begin
                                    coarse[coarse_bit - 3'd1] <= 1'b1;
                                    coarse_bit <= coarse_bit - 3'd1;
                                    timer      <= 13'(COARSE_WAIT + LATENCY);
                                end
                            end

                            MODE_GAIN_UP: begin
                                count_up <= edge_sum;
                                mode     <= MODE_GAIN_DOWN;
                                timer    <= 13'(FORCE_WAIT + LATENCY);
                            end

                            MODE_GAIN_DOWN: begin
                                gain          <= (gain_difference < 12'sd0)   ? 9'd0
                                               : (gain_difference > 12'sd511) ? 9'd511 : gain_difference[8:0];
                                mode          <= MODE_SLOPE_FAST;
                                window_length <= 6'(SLOPE_CYCLES);
                                timer         <= 13'(FAST_WAIT * 3 + LATENCY);
                            end

                            // fine code's slope from counts at codes 64 and 192
                            MODE_SLOPE_FAST: begin
                                count_fast_code <= edge_sum;
                                mode            <= MODE_SLOPE_SLOW;
                                timer           <= 13'(FAST_WAIT * 3 + LATENCY);
                            end

                            MODE_SLOPE_SLOW: begin
                                count_slow_code <= edge_sum;
                                mode            <= MODE_LIFT;
                                timer           <= 13'(LIFT_WAIT + LATENCY);
                            end

                            // the same code in tracking, then the quotients
                            MODE_LIFT: begin
                                lift_count         <= $signed({1'b0, count_slow_code}) - $signed({1'b0, edge_sum});
                                lift_sum           <= 12'(count_slow_code) + 12'(edge_sum);
                                divide_numerator   <= 22'(count_fast_code + count_slow_code) << 6;
                                divide_denominator <= (count_fast_code > count_slow_code)
                                                    ? 12'(count_fast_code - count_slow_code) : 12'd0;
                                divide_remainder   <= 12'd0;
                                divide_quotient    <= 22'd0;
                                divide_bit         <= 5'd17;
                                divide_lift        <= 1'b0;
                                state              <= DIVIDE;
                            end

                            // band from the first count
                            MODE_FIRST: begin
                                band_set      <= band_chosen;
                                mode          <= MODE_VERIFY;
                                window_length <= 6'(VERIFY_CYCLES);
                                timer         <= 13'(LATENCY);
                            end

                            // A target beyond the fine code's reach moves the
                            // band once that way, never back.
                            default: begin
                                if ((want_slower || want_faster) && !(moved && moved_slower != want_slower)) begin
                                    band_set     <= want_slower ? band_set + 3'd1 : band_set - 3'd1;
                                    moved        <= 1'b1;
                                    moved_slower <= want_slower;
                                    timer        <= 13'(LATENCY);
                                end else begin
                                    fine_start <= fine_preset;
                                    timer      <= 13'd0;
                                    state      <= CLOSE;
                                end
                            end
                        endcase
                    end

                    CLOSE: state <= ACQUIRE;

                    // A preset beyond half the hold range gives decisions of
                    // the wrong sign, and the integral path then walks until
                    // cycles slip. The slips have the right sign, so the band
                    // is stepped once towards them and the loop closed again.
                    // At an end band the fine code jumps instead, to 64 or 192
                    // and then to its end.
                    ACQUIRE: begin
                        if (!hold)
                            timer <= timer + 13'd1;
                        if ((confirm_end && confirm_exact && !confirm_lopsided) || (confirmed && reversal)) begin
                            gate_open <= 1'b1;
                            retried   <= 1'b0;
                            state     <= TRACK;
                        end else if (band_step) begin
                            band_set   <= slip_fast ? band_set + 3'd1 : band_set - 3'd1;
                            fine_start <= FINE_MIDDLE;
                            state      <= CLOSE;
                        end else if (fine_jump) begin
                            fine_start <= jump_code;
                            jumped     <= 1'b1;
                            state      <= CLOSE;
                        end
                        // the fast pole is released at the first reversal
                        // of RELEASE_STAGE
                        if (stage > 3'(RELEASE_STAGE) || (stage == 3'(RELEASE_STAGE) && reversal))
                            searching <= 1'b0;
                    end

                    TRACK: begin
                        searching <= 1'b0;
                        if (monitor_end && track_held && tracking && count_exact && balanced) begin
                            locked <= 1'b1;
                            if (!locked) begin
                                lock_code <= code_integer;
                                anchored  <= 1'b1;
                            end
                        end
                    end

                    FAIL: ;

                    // per_ln = 64 (c64 + c192) / (c64 - c192), then the
                    // lift, one quotient bit a cycle. A slope of the wrong
                    // sign, or one too flat to count, keeps the last per_ln,
                    // and a lift beyond 127 LSB keeps the last lift.
                    DIVIDE: begin
                        divide_remainder <= divide_remainder_next;
                        divide_quotient  <= divide_quotient_next;
                        if (divide_bit != 5'd0) begin
                            divide_bit <= divide_bit - 5'd1;
                        end else if (!divide_lift) begin
                            per_ln             <= per_ln_next;
                            divide_numerator   <= lift_numerator;
                            divide_denominator <= lift_sum;
                            divide_remainder   <= 12'd0;
                            divide_quotient    <= 22'd0;
                            divide_bit         <= 5'd21;
                            divide_lift        <= 1'b1;
                        end else begin
                            if (divide_denominator != 12'd0 && divide_quotient_next[21:7] == 15'd0)
                                lift <= (lift_count < 12'sd0) ? -$signed({1'b0, divide_quotient_next[6:0]})
                                                              : $signed({1'b0, divide_quotient_next[6:0]});
                            state <= RELOCK;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Integral control
    // ---------------------------------------------------------------------------
    always_comb begin
        loop_closed        = (state == ACQUIRE) || (state == TRACK);
        integral_load      = !loop_closed && (state != IDLE);
        integral_load_code = FINE_MIDDLE;
        if (state == CLOSE || state == FAIL)
            integral_load_code = fine_start;
        else if ((state == SETTLE || state == COUNT) && mode == MODE_SLOPE_FAST)
            integral_load_code = SLOPE_FAST;
        else if ((state == SETTLE || state == COUNT) && (mode == MODE_SLOPE_SLOW || mode == MODE_LIFT))
            integral_load_code = SLOPE_SLOW;
        raise      = loop_closed && run_full;
        carry_up   = loop_closed && (carry_wait == 6'd0) && (code_integer >= CARRY_HIGH) && (coarse != 6'd63);
        carry_down = loop_closed && (carry_wait == 6'd0) && (code_integer <= CARRY_LOW)  && (coarse != 6'd0);
    end

    // ---------------------------------------------------------------------------
    // Closed-loop monitor
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            monitor_count    <= 6'd0;
            rise_sum         <= 7'd0;
            early_sum        <= 6'd0;
            early_previous   <= 6'd0;
            monitor_reversal <= 1'b0;
            reversal_earlier <= 1'b0;
            pulled_in        <= 1'b0;
            confirm_count    <= 6'd0;
            confirm_sum      <= 7'd0;
            confirm_reversal <= 1'b0;
            confirmed        <= 1'b0;
            confirm_early    <= 6'd0;
            track_held       <= 1'b0;
            reversals_seen   <= 2'd0;
            run_length       <= 12'd0;
            run_early        <= 1'b0;
            carry_wait       <= 6'd0;
        end else if (!loop_closed) begin
            monitor_count    <= 6'd0;
            rise_sum         <= 7'd0;
            early_sum        <= 6'd0;
            early_previous   <= 6'd0;
            monitor_reversal <= 1'b0;
            reversal_earlier <= 1'b0;
            pulled_in        <= 1'b0;
            confirm_count    <= 6'd0;
            confirm_sum      <= 7'd0;
            confirm_reversal <= 1'b0;
            confirmed        <= 1'b0;
            confirm_early    <= 6'd0;
            track_held       <= 1'b1;
            reversals_seen   <= 2'd0;
            run_length       <= 12'd0;
            carry_wait       <= 6'd0;
        end else begin
            if (monitor_end) begin
                monitor_count    <= 6'd0;
                rise_sum         <= 7'd0;
                early_sum        <= 6'd0;
                early_previous   <= early_sum;
                monitor_reversal <= 1'b0;
                reversal_earlier <= monitor_reversal;
                pulled_in        <= 1'b1;
                track_held       <= tracking;
            end else begin
                monitor_count    <= monitor_count + 6'd1;
                rise_sum         <= rise_sum + 7'(rise_count);
                early_sum        <= early_sum + 6'(decision_valid && decision_early);
                monitor_reversal <= monitor_reversal || reversal;
                track_held       <= track_held && tracking;
            end

            if (!gate_ready || confirm_end) begin
                confirm_count    <= 6'd0;
                confirm_sum      <= 7'd0;
                confirm_reversal <= 1'b0;
                confirm_early    <= 6'd0;
            end else begin
                confirm_count    <= confirm_count + 6'd1;
                confirm_sum      <= confirm_sum + 7'(rise_count);
                confirm_reversal <= confirm_reversal || reversal;
                confirm_early    <= confirm_early + 6'(decision_valid && decision_early);
            end

            if (!gate_ready)
                confirmed <= 1'b0;
            else if (confirm_end && confirm_exact)
                confirmed <= 1'b1;

            if (reversal && reversals_seen != 2'd2)
                reversals_seen <= reversals_seen + 2'd1;

            if (decision_valid) begin
                if (run_full || run_long || decision_early != run_early) begin
                    run_length <= 12'd1;
                    run_early  <= decision_early;
                end else begin
                    run_length <= run_length + 12'd1;
                end
            end

            if (carry_up || carry_down)
                carry_wait <= 6'(CARRY_HOLDOFF);
            else if (carry_wait != 6'd0)
                carry_wait <= carry_wait - 6'd1;
        end
    end

    // ---------------------------------------------------------------------------
    // Phase pull-in
    // ---------------------------------------------------------------------------
    // The PFD leaves reset with fb anywhere in the reference period, and the
    // proportional path pulls that phase in within about ten cycles. Its
    // decisions all have one sign meanwhile and say nothing of the frequency,
    // so the integral path holds its code until they first change sign, or
    // for PULL_LIMIT cycles at most.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pulling    <= 1'b0;
            pull_early <= 1'b0;
            pull_seen  <= 1'b0;
            pull_count <= 6'd0;
        end else if (state == CLOSE) begin
            pulling    <= 1'b1;
            pull_seen  <= 1'b0;
            pull_count <= 6'd0;
        end else if (!loop_closed) begin
            pulling <= 1'b0;
        end else if (pulling) begin
            pull_count <= pull_count + 6'd1;
            if (decision_valid) begin
                pull_seen  <= 1'b1;
                pull_early <= decision_early;
            end
            if ((decision_valid && pull_seen && decision_early != pull_early)
                    || pull_count == 6'(PULL_LIMIT - 1))
                pulling <= 1'b0;
        end
    end

    assign freeze = pulling;

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------
    assign band = band_set;
    assign busy = (state != IDLE) && (state != TRACK) && (state != FAIL);

    // pump setting from the stored gain
    logic [2:0] isel_chosen;
    logic       measuring;

    // A start from presets is a lock state, which carries its gain count
    pump_setting pump_choice (
        .gain (preset_en ? preset_gain : gain),
        .n    (n_used),
        .band (preset_en ? preset_band : band_set),
        .isel (isel_chosen)
    );

    assign measuring = (state == SETTLE || state == COUNT || state == DECIDE)
                    && (mode == MODE_GAIN_UP || mode == MODE_GAIN_DOWN);

    // the fast pole rises with the search's first cycle, and is released for
    // the lift's tracking count
    logic search_start;
    logic lift_tracking;
    logic fast_next;

    assign lift_tracking = (state == SETTLE || state == COUNT) && mode == MODE_LIFT;
    assign fast_next     = ((searching && !lift_tracking) || search_start) && enable;

    // At the pole's release in acquisition the code moves by the lift, in the
    // same cycle as the pole
    assign release_shift = fast && !fast_next && (state == ACQUIRE);
    assign release_lsb   = lift;

    assign search_start = (start_cold || start_relock || failure || lost) && !preset_en
                       && !(failure && retried);

    // The PFD's hold changes on ref's falling edge. Released on the rising
    // edge, it would miss that edge and catch fb's a little later, and pump
    // down for most of a period; released half a period before, the PFD
    // takes the next edges of both and measures their true phase.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            pfd_hold <= 1'b1;
        else
            pfd_hold <= !(loop_closed || state == CLOSE) || start_cold || start_relock || failure || lost;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            isel          <= 3'd4;
            p             <= 4'd10;
            s             <= 1'b0;
            gate_en       <= 1'b0;
            force_up      <= 1'b0;
            force_down    <= 1'b0;
            fast          <= 1'b0;
            release_count <= 5'd0;
        end else begin
            isel       <= measuring ? 3'(GAIN_SETTING) : isel_chosen;
            p          <= p_used;
            s          <= n_used[0];
            gate_en    <= ungated || (gate_open && !lost && !start_cold && !start_relock && enable);
            force_up   <= measuring && mode == MODE_GAIN_UP;
            force_down <= measuring && mode == MODE_GAIN_DOWN;
            fast       <= fast_next;
            if (fast || !loop_closed)
                release_count <= 5'd0;
            else if (release_count != 5'(RELEASE_CYCLES))
                release_count <= release_count + 5'd1;
        end
    end

    assign vint_fast = fast;

endmodule
