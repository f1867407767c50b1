// ==============================================================================
// integral.sv    Integral accumulator with staged step
// ==============================================================================

module integral #(
    parameter int CARRY_LSB  = 38,
    parameter int GATE_STAGE = 3
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        load,
    input  logic [7:0]  load_code,
    input  logic [2:0]  stage_first,
    input  logic [2:0]  stage_last,
    input  logic [2:0]  stage_floor,
    input  logic [2:0]  stage_ceiling,
    input  logic        enable,
    input  logic        hold,
    input  logic        raise,
    input  logic        carry_up,
    input  logic        carry_down,
    input  logic        shift,
    input  logic signed [7:0] shift_lsb,
    input  logic        decision_valid,
    input  logic        decision_early,
    output logic [7:0]  code_integer,
    output logic [11:0] code_fraction,
    output logic [2:0]  stage,
    output logic        reversal,
    output logic        tracking
);

    // ---------------------------------------------------------------------------
    // Fixed point and limits
    // ---------------------------------------------------------------------------
    // The accumulator stays within codes 1 to 253, so the modulator's carry of
    // -1 to +2 never clips at the DAC's ends and its mean stays exact.
    localparam int          FRACTION_BITS = 12;
    localparam int          WIDTH         = 8 + FRACTION_BITS;
    localparam logic [2:0]  STAGE_MAX     = 3'd6;
    localparam logic [2:0]  FIRST_MAX     = 3'd3;
    localparam logic [19:0] CODE_MIN      = 20'd1   << FRACTION_BITS;
    localparam logic [19:0] CODE_MAX      = 20'd253 << FRACTION_BITS;
    localparam logic [19:0] CODE_RESET    = 20'd128 << FRACTION_BITS;
    localparam logic [19:0] CARRY_STEP    = 20'(CARRY_LSB) << FRACTION_BITS;

    logic [19:0] accumulator;
    logic [2:0]  stage_begin;
    logic [2:0]  stage_end;
    logic [12:0] step;
    logic [20:0] raised;
    logic [19:0] lowered;
    logic [19:0] accumulator_next;
    logic [19:0] carried;
    logic        early_previous;
    logic        have_previous;
    logic        reversal_pending;
    logic [19:0] reversal_code;
    logic [19:0] midpoint;
    logic        recentre;
    logic        reduce;
    logic        increase;
    logic [2:0]  stage_next;

    // ---------------------------------------------------------------------------
    // Step and clamp
    // ---------------------------------------------------------------------------
    assign stage_begin = (stage_first > FIRST_MAX) ? FIRST_MAX : stage_first;
    assign stage_end   = (stage_last > STAGE_MAX)  ? STAGE_MAX
                       : (stage_last < stage_begin) ? stage_begin : stage_last;
    assign step        = 13'd4096 >> (2 * stage);
    assign raised      = {1'b0, accumulator} + {8'd0, step};
    assign lowered     = accumulator - {7'd0, step};

    assign accumulator_next = decision_early
                            ? ((raised > {1'b0, CODE_MAX}) ? CODE_MAX : raised[19:0])
                            : ((accumulator < CODE_MIN + {7'd0, step}) ? CODE_MIN : lowered[19:0]);

    // A carry moves the code by one coarse step's worth the other way.
    assign carried = carry_up ? accumulator - CARRY_STEP : accumulator + CARRY_STEP;

    // The fast vint pole's release moves the code by shift_lsb the other way,
    // together with any carry of the same cycle, so vint in tracking holds the
    // level the loop found on the fast pole.
    logic signed [21:0] shift_step;
    logic [19:0]        base;
    logic [19:0]        base_reversal;
    logic [19:0]        shifted;
    logic [19:0]        shifted_reversal;

    function automatic logic [19:0] clamp_code(input logic signed [21:0] value);
        if (value < $signed({2'b00, CODE_MIN}))
            return CODE_MIN;
        if (value > $signed({2'b00, CODE_MAX}))
            return CODE_MAX;
        return value[19:0];
    endfunction

    assign shift_step       = 22'(shift_lsb) <<< FRACTION_BITS;
    assign base             = (carry_up || carry_down) ? carried : accumulator;
    assign base_reversal    = carry_up ? reversal_code - CARRY_STEP
                            : carry_down ? reversal_code + CARRY_STEP : reversal_code;
    assign shifted          = clamp_code($signed({2'b00, base}) - shift_step);
    assign shifted_reversal = clamp_code($signed({2'b00, base_reversal}) - shift_step);

    // ---------------------------------------------------------------------------
    // Reversal count
    // ---------------------------------------------------------------------------
    // The step drops by four after every second reversal and stops at the last
    // stage. A raise goes one stage back, never past the floor.
    assign reversal   = enable && !hold && decision_valid && have_previous
                     && (decision_early != early_previous);
    assign reduce     = reversal && reversal_pending && (stage < stage_end) && (stage < stage_ceiling);
    assign increase   = raise && (stage > stage_floor);
    assign stage_next = increase ? stage - 3'd1 : reduce ? stage + 3'd1 : stage;

    // The two reversals of a pair lie on either side of the code the loop
    // needs, by about the step times the loop's lag. Below the gate stage the
    // code restarts from their midpoint at each reduction, so the smaller step
    // does not have to walk back the larger step's overshoot. A full jump
    // into the gate stage would still be settling when the gate opens. That reduction
    // also waits for the fast vint pole's release to settle (stage_ceiling).
    assign midpoint   = {1'b0, accumulator[19:1]} + {1'b0, reversal_code[19:1]}
                      + {19'd0, accumulator[0] & reversal_code[0]};
    assign recentre   = reduce && (stage < 3'(GATE_STAGE));

    // Into the gate stage the jump is held to one LSB, which settles on the
    // tracking pole well inside the confirming count.
    logic [WIDTH:0]   gate_low;
    logic [WIDTH:0]   gate_high;
    logic [WIDTH-1:0] gate_midpoint;

    assign gate_low      = {1'b0, accumulator} - (WIDTH+1)'(1 << FRACTION_BITS);
    assign gate_high     = {1'b0, accumulator} + (WIDTH+1)'(1 << FRACTION_BITS);
    assign gate_midpoint = (stage < 3'(GATE_STAGE - 1)) ? midpoint
                         : ({1'b0, midpoint} < gate_low && !gate_low[WIDTH])   ? gate_low[WIDTH-1:0]
                         : ({1'b0, midpoint} > gate_high && !gate_high[WIDTH]) ? gate_high[WIDTH-1:0]
                         : midpoint;

    // ---------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            accumulator      <= CODE_RESET;
            stage            <= 3'd0;
            tracking         <= 1'b0;
            early_previous   <= 1'b0;
            have_previous    <= 1'b0;
            reversal_pending <= 1'b0;
            reversal_code    <= CODE_RESET;
        end else if (load) begin
            accumulator      <= (load_code < 8'd1)   ? CODE_MIN
                              : (load_code > 8'd253) ? CODE_MAX
                              : {load_code, {FRACTION_BITS{1'b0}}};
            stage            <= stage_begin;
            tracking         <= 1'b0;
            have_previous    <= 1'b0;
            reversal_pending <= 1'b0;
        end else if (!enable) begin
            tracking         <= 1'b0;
            have_previous    <= 1'b0;
            reversal_pending <= 1'b0;
        end else if (shift) begin
            accumulator   <= shifted;
            reversal_code <= shifted_reversal;
        end else if (carry_up || carry_down) begin
            accumulator   <= carried;
            reversal_code <= carry_up ? reversal_code - CARRY_STEP : reversal_code + CARRY_STEP;
        end else if (!hold) begin
            stage    <= stage_next;
            tracking <= (stage_next >= stage_end);
            if (decision_valid) begin
                accumulator    <= recentre ? gate_midpoint : accumulator_next;
                early_previous <= decision_early;
                have_previous  <= 1'b1;
            end
            if (reversal && !reversal_pending)
                reversal_code <= accumulator;
            if (increase)
                reversal_pending <= 1'b0;
            else if (reversal)
                reversal_pending <= !reversal_pending;
        end
    end

    assign code_integer  = accumulator[WIDTH-1:FRACTION_BITS];
    assign code_fraction = accumulator[FRACTION_BITS-1:0];

endmodule
