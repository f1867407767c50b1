// ==============================================================================
// sequencer.sv    Start-up, band search, gate and lock control
// ==============================================================================

module sequencer #(
    parameter int GATE_STAGE    = 3,
    parameter int SETTLE_CYCLES = 60,
    parameter int TIMEOUT       = 4096,
    parameter int RUN_LIMIT     = 128,
    parameter int LOSS_RUN      = 4096,
    parameter int FINE_PER_EDGE = 12,
    parameter int REACH_EDGES   = 8,
    parameter int HELD_OFFSET   = 24,
    parameter int BIAS_WAIT     = 256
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

    input  logic [2:0] rise_count,
    input  logic [2:0] fall_count,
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
    output logic       carry_up,
    output logic       carry_down,
    output logic [5:0] coarse,
    output logic [2:0] band,
    output logic [2:0] isel,
    output logic [3:0] p,
    output logic       s,
    output logic       gate_en,
    output logic       locked,
    output logic       busy,
    output logic       lost_event,
    output logic       cal_fail_event
);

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
        FAIL
    } state_t;

    typedef enum logic [1:0] {
        MODE_COARSE,
        MODE_BAND,
        MODE_FINAL,
        MODE_OVERRIDE
    } mode_t;

    localparam logic [4:0] N_MIN         = 5'd12;
    localparam logic [4:0] N_MAX         = 5'd20;
    localparam logic [4:0] N_CENTRE      = 5'd15;
    localparam logic [2:0] BAND_MIDDLE   = 3'd4;
    localparam logic [5:0] COARSE_MIDDLE = 6'd32;
    localparam logic [7:0] FINE_MIDDLE   = 8'd128;
    localparam logic [7:0] CARRY_LOW     = 8'd32;
    localparam logic [7:0] CARRY_HIGH    = 8'd223;
    localparam int         SHORT_WINDOW  = 16;
    localparam int         WINDOW        = 32;
    localparam int         GAP_CYCLES    = 10;
    localparam int         SHORT_GAP     = 3;
    localparam int         PROBE_CYCLES  = 6;
    localparam int         CARRY_HOLDOFF = 63;
    localparam int         BALANCE       = 16;

    localparam logic signed [8:0]  REACH    = 9'(REACH_EDGES);
    localparam logic signed [12:0] PER_EDGE = 13'(FINE_PER_EDGE);

    state_t            state;
    mode_t             mode;
    logic [1:0]        bit_index;
    logic [2:0]        coarse_bit;
    logic [12:0]       timer;
    logic              jumped;
    logic [5:0]        window_length;
    logic [5:0]        window_count;
    logic [7:0]        edge_sum;
    logic [5:0]        early_votes;
    logic [2:0]        trial_band;
    logic [7:0]        counted;
    logic [2:0]        band_set;
    logic              probe;
    logic              probe_needed;
    logic [2:0]        best_band;
    logic signed [8:0] best_error;
    logic              have_best;
    logic              retried;
    logic [7:0]        fine_start;
    logic [7:0]        lock_code;
    logic              anchored;

    logic [5:0]        monitor_count;
    logic [6:0]        rise_sum;
    logic [5:0]        early_sum;
    logic [5:0]        early_previous;
    logic              monitor_reversal;
    logic              reversal_earlier;
    logic              pulled_in;
    logic [5:0]        confirm_count;
    logic [6:0]        confirm_sum;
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
    // Count evaluation
    // ---------------------------------------------------------------------------
    logic signed [8:0] count_error;
    logic signed [8:0] count_error_scaled;
    logic signed [8:0] measure;
    logic [8:0]        error_size;
    logic              best_fast;
    logic              final_fast;
    logic [8:0]        best_size;
    logic              early_majority;
    logic              count_held;
    logic              count_fast;
    logic [2:0]        result_band;
    logic              closer;
    logic [2:0]        final_band;
    logic signed [8:0] final_error;
    logic              out_of_reach;
    logic              next_done;
    logic signed [12:0] fine_estimate;
    logic [7:0]         fine_preset;

    // The proportional path holds a band near the target in phase, so the
    // count alone cannot tell a held band's sign, and the decisions read the
    // wrong sign once the held phase passes half a period. Every count
    // therefore starts from band 0, which runs fast and leaves the phase
    // between 0 and 1 period. The count over the pull-in is then -1 for a held
    // phase near zero, where the decisions of the window's second half are
    // right, at least 0 for a fast band and at most -2 for a slow one. The
    // error below is offset by one to centre it.
    assign early_majority     = (early_votes > {2'b00, window_length[5:2]});
    assign count_error        = $signed({1'b0, edge_sum}) - $signed({2'b00, window_length, 1'b0}) + 9'sd1;
    assign count_error_scaled = (window_length == 6'(SHORT_WINDOW)) ? count_error <<< 1 : count_error;
    assign measure            = count_held ? 9'sd0 : count_error_scaled;
    assign error_size         = measure[8] ? 9'(-measure) : 9'(measure);
    assign best_size          = best_error[8] ? 9'(-best_error) : 9'(best_error);
    assign count_held         = (count_error == 9'sd0);
    assign count_fast         = count_held ? early_majority : !count_error[8];

    // Band bit under test, kept when the trial band is fast
    assign result_band = count_fast ? trial_band : (trial_band & ~(3'b001 << bit_index));

    // The final count is skipped when the search has counted its result.
    assign next_done   = (mode == MODE_FINAL)
                      || (mode == MODE_BAND && bit_index == 2'd0 && (count_fast || counted[result_band]));

    // Closest band so far, this count included
    assign closer      = !have_best || (error_size < best_size);
    assign final_band  = closer ? trial_band : best_band;
    assign final_error = closer ? measure : best_error;
    assign final_fast  = closer ? count_fast : best_fast;

    assign out_of_reach = ((final_band == 3'd0) && (final_error < -REACH))
                       || ((final_band == 3'd7) && (final_error >  REACH));

    // A fast count wants a slower ring, which is a higher fine code. A held
    // band is known only by its sign, and starts a few percent to that side.
    assign fine_estimate = (final_error != 9'sd0) ? 13'sd128 + 13'(final_error) * PER_EDGE
                         : final_fast ? 13'sd128 + 13'(HELD_OFFSET) : 13'sd128 - 13'(HELD_OFFSET);
    assign fine_preset   = (fine_estimate < 13'sd1)   ? 8'd1
                         : (fine_estimate > 13'sd253) ? 8'd253 : fine_estimate[7:0];

    // ---------------------------------------------------------------------------
    // Coarse drift correction
    // ---------------------------------------------------------------------------
    // The drift is the fine code's move since lock was declared, not its
    // offset from mid scale, which only says where the target sat in its band.
    // Carries moved the coarse level and the code together, so they need no
    // term. One coarse step equals about 15 fine LSB, and 17/256 stands for
    // 1/15.
    logic signed [8:0]  drift;
    logic signed [13:0] drift_scaled;
    logic signed [5:0]  coarse_step;
    logic signed [7:0]  coarse_corrected;

    assign drift            = anchored ? $signed({1'b0, code_integer}) - $signed({1'b0, lock_code}) : 9'sd0;
    assign drift_scaled     = 14'(drift) * 14'sd17 + 14'sd128;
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

    assign monitor_end = (monitor_count == 6'(WINDOW - 1));
    assign count_exact = (rise_sum + 7'(rise_count) == 7'(WINDOW));

    // Balance is judged over two windows, because the limit cycle of a
    // noiseless loop at the tracking step can last a whole window.
    logic [6:0] early_pair;

    assign early_pair  = 7'(early_sum) + 7'(early_previous);
    assign balanced    = (early_pair >= 7'(WINDOW - BALANCE)) && (early_pair <= 7'(WINDOW + BALANCE))
                      && (monitor_reversal || reversal_earlier);
    assign gate_ready  = ((stage >= 3'(GATE_STAGE)) || tracking) && (reversals_seen == 2'd2);

    // The confirming count starts when the gate stage is reached, not at the
    // next monitor window, which saves up to a window of relock time.
    logic confirm_end;
    logic confirm_exact;

    assign confirm_end   = gate_ready && (confirm_count == 6'(WINDOW - 1));
    assign confirm_exact = (confirm_sum + 7'(rise_count) == 7'(WINDOW));

    // A run of one sign raises the step by one stage. Once the gate is open it
    // stops at the gate stage, and a run that persists there for LOSS_RUN
    // decisions (64 LSB, about 8 %) is a loss of lock. Before the gate opens
    // it may go back to stage 0, which shortens a long walk from a held band
    // or a slow first stage. The limit is long because the proportional path
    // still holds the phase through such a walk, and a slip shows sooner as a
    // count error.
    logic run_long;

    assign run_full    = decision_valid && (decision_early == run_early)
                      && (run_length[6:0] == 7'(RUN_LIMIT - 1)) && (stage > stage_floor);
    assign run_long    = decision_valid && (decision_early == run_early)
                      && (run_length == 12'(LOSS_RUN - 1));
    assign stage_floor = (state == ACQUIRE) ? 3'd0 : 3'(GATE_STAGE);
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

    logic       start_cold;
    logic       coarse_searching;
    logic       start_relock;
    logic       failure;

    // An N write during the cold coarse search lets it finish, and the band
    // search that follows uses the new N.
    assign coarse_searching = (state == COLD)
                           || ((state == SETTLE || state == COUNT || state == DECIDE) && mode == MODE_COARSE);
    assign start_cold       = recalibrate || (state == IDLE && enable);
    assign start_relock     = n_written && !coarse_searching;
    assign failure          = timed_out || (state == DECIDE && mode != MODE_COARSE && next_done && out_of_reach)
                           || (slip && !band_step && !fine_jump);

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state              <= IDLE;
            mode               <= MODE_COARSE;
            bit_index          <= 2'd0;
            coarse_bit         <= 3'd0;
            timer              <= 13'd0;
            window_length      <= 6'(WINDOW);
            window_count       <= 6'd0;
            edge_sum           <= 8'd0;
            early_votes        <= 6'd0;
            trial_band         <= BAND_MIDDLE;
            counted            <= 8'd0;
            best_band          <= BAND_MIDDLE;
            best_error         <= 9'sd0;
            best_fast          <= 1'b0;
            have_best          <= 1'b0;
            retried            <= 1'b0;
            fine_start         <= FINE_MIDDLE;
            lock_code          <= FINE_MIDDLE;
            anchored           <= 1'b0;
            jumped             <= 1'b0;
            probe_needed       <= 1'b1;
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
                    cal_fail_event <= 1'b1;
                    if (state == DECIDE) begin
                        band_set   <= final_band;
                        fine_start <= final_error[8] ? 8'd1 : 8'd253;
                    end else if (slip) begin
                        fine_start <= slip_fast ? 8'd253 : 8'd1;
                    end else begin
                        fine_start <= code_integer;
                    end
                end else begin
                    if (failure)
                        retried <= 1'b1;
                    if (preset_en) begin
                        band_set   <= preset_band;
                        coarse     <= preset_coarse;
                        fine_start <= preset_fine;
                        timer      <= 13'd0;
                        state      <= CLOSE;
                    end else if (band_override) begin
                        band_set   <= band_value;
                        coarse     <= coarse_value;
                        fine_start <= FINE_MIDDLE;
                        mode       <= MODE_OVERRIDE;
                        timer      <= 13'(SETTLE_CYCLES);
                        state      <= SETTLE;
                    end else if (start_cold || failure) begin
                        state <= COLD;
                    end else begin
                        state <= RELOCK;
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
                            timer <= 13'(SETTLE_CYCLES);
                            state <= SETTLE;
                        end
                    end

                    // Drift correction, fine to mid scale, band search
                    RELOCK: begin
                        anchored     <= 1'b0;
                        probe_needed <= 1'b1;
                        coarse <= (coarse_corrected < 8'sd0)  ? 6'd0
                                : (coarse_corrected > 8'sd63) ? 6'd63 : coarse_corrected[5:0];
                        band_set   <= 3'b100;
                        trial_band <= 3'b100;
                        counted    <= 8'd0;
                        bit_index  <= 2'd2;
                        have_best  <= 1'b0;
                        mode       <= MODE_BAND;
                        timer      <= 13'(SETTLE_CYCLES - SHORT_WINDOW);
                        state      <= SETTLE;
                    end

                    SETTLE: begin
                        if (timer <= 13'd1) begin
                            window_length <= (mode == MODE_BAND && bit_index != 2'd0)
                                           ? 6'(SHORT_WINDOW) : 6'(WINDOW);
                            window_count  <= 6'd0;
                            edge_sum      <= 8'd0;
                            early_votes   <= 6'd0;
                            if (mode == MODE_OVERRIDE)
                                state <= CLOSE;
                            else
                                state <= COUNT;
                        end else begin
                            timer <= timer - 13'd1;
                        end
                    end

                    COUNT: begin
                        edge_sum     <= (edge_sum > 8'd240) ? edge_sum
                                      : edge_sum + 8'(rise_count) + 8'(fall_count);
                        window_count <= window_count + 6'd1;
                        if (window_count >= {1'b0, window_length[5:1]})
                            early_votes <= early_votes + 6'(decision_valid && decision_early);
                        if (window_count == window_length - 6'd1)
                            state <= DECIDE;
                    end

                    // After a fast trial the phase already lies between 0 and
                    // 1 period, so the next count needs no band-0 start.
                    DECIDE: begin
                        timer        <= (mode != MODE_COARSE && count_fast) ? 13'(SHORT_GAP) : 13'(GAP_CYCLES);
                        probe_needed <= (mode == MODE_COARSE) || !count_fast;
                        state        <= SETTLE;
                        case (mode)
                            MODE_COARSE: begin
                                if (!count_fast)
                                    coarse[coarse_bit] <= 1'b0;
                                if (coarse_bit == 3'd0) begin
                                    state <= RELOCK;
                                end else begin
                                    coarse[coarse_bit - 3'd1] <= 1'b1;
                                    coarse_bit <= coarse_bit - 3'd1;
                                    timer      <= 13'(SETTLE_CYCLES);
                                end
                            end

                            default: begin
                                best_band  <= final_band;
                                best_error <= final_error;
                                best_fast  <= final_fast;
                                have_best  <= 1'b1;
                                counted[trial_band] <= 1'b1;
                                if (next_done) begin
                                    band_set   <= final_band;
                                    fine_start <= fine_preset;
                                    timer      <= 13'd0;
                                    state      <= CLOSE;
                                end else if (mode == MODE_BAND && bit_index == 2'd0) begin
                                    band_set   <= result_band;
                                    trial_band <= result_band;
                                    mode       <= MODE_FINAL;
                                end else begin
                                    band_set   <= result_band | (3'b001 << (bit_index - 2'd1));
                                    trial_band <= result_band | (3'b001 << (bit_index - 2'd1));
                                    bit_index  <= bit_index - 2'd1;
                                end
                            end
                        endcase
                    end

                    CLOSE: state <= ACQUIRE;

                    // A band held beyond half the hold range gives decisions of
                    // the wrong sign, and the integral path then walks until
                    // cycles slip. The slips have the right sign, so the band
                    // is stepped once towards them and the loop closed again.
                    // At an end band the fine code jumps instead, to 64 or 192
                    // and then to its end.
                    ACQUIRE: begin
                        if (!hold)
                            timer <= timer + 13'd1;
                        if (confirm_end && confirm_exact) begin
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
                    end

                    TRACK: begin
                        if (monitor_end && track_held && tracking && count_exact && balanced) begin
                            locked <= 1'b1;
                            if (!locked) begin
                                lock_code <= code_integer;
                                anchored  <= 1'b1;
                            end
                        end
                    end

                    FAIL: ;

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
                confirm_count <= 6'd0;
                confirm_sum   <= 7'd0;
            end else begin
                confirm_count <= confirm_count + 6'd1;
                confirm_sum   <= confirm_sum + 7'(rise_count);
            end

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
    // Outputs
    // ---------------------------------------------------------------------------
    logic [4:0] n_search;
    logic [4:0] n_used;

    assign n_search = coarse_searching ? N_CENTRE : n;
    assign n_used   = (n_search < N_MIN) ? N_MIN : (n_search > N_MAX) ? N_MAX : n_search;

    // Band 0 for the last cycles before each count. It is left two cycles
    // before the window opens, which is the counter's latency.
    assign probe = (state == SETTLE) && (mode != MODE_OVERRIDE) && probe_needed
                && (timer > 13'd2) && (timer <= 13'(PROBE_CYCLES + 2));
    assign band  = probe ? 3'd0 : band_set;

    assign busy = (state != IDLE) && (state != TRACK) && (state != FAIL);

    // pump setting
    logic [2:0] isel_table;

    pump_setting pump_table (
        .n    (n_used),
        .band (band_set),
        .isel (isel_table)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            isel    <= 3'd4;
            p       <= 4'd10;
            s       <= 1'b0;
            gate_en <= 1'b0;
        end else begin
            isel    <= isel_table;
            p       <= n_used[4:1];
            s       <= n_used[0];
            gate_en <= ungated || (gate_open && !lost && !start_cold && !start_relock && enable);
        end
    end

endmodule
