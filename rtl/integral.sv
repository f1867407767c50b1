// ==============================================================================
// integral.sv    Integral accumulator with staged step
// ==============================================================================

module integral (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       load,
    input  logic [7:0] load_code,
    input  logic [2:0] stage_first,
    input  logic [2:0] stage_last,
    input  logic       enable,
    input  logic       decision_valid,
    input  logic       decision_early,
    output logic [7:0] code_integer,
    output logic [9:0] code_fraction,
    output logic [2:0] stage,
    output logic       tracking
);

    // ---------------------------------------------------------------------------
    // Fixed point
    // ---------------------------------------------------------------------------
    localparam int          FRACTION_BITS = 10;
    localparam int          WIDTH         = 8 + FRACTION_BITS;
    localparam logic [2:0]  STAGE_MAX     = 3'd5;
    localparam logic [17:0] CODE_MAX      = {WIDTH{1'b1}};
    localparam logic [17:0] CODE_RESET    = 18'd128 << FRACTION_BITS;

    logic [17:0] accumulator;
    logic [2:0]  stage_begin;
    logic [2:0]  stage_end;
    logic [10:0] step;
    logic [18:0] raised;
    logic [17:0] accumulator_next;
    logic        early_previous;
    logic        have_previous;
    logic        reversal_pending;
    logic        reversal;
    logic        reduce;
    logic [2:0]  stage_next;

    // ---------------------------------------------------------------------------
    // Step and clamp
    // ---------------------------------------------------------------------------
    assign stage_begin = (stage_first > STAGE_MAX) ? STAGE_MAX : stage_first;
    assign stage_end   = (stage_last  > STAGE_MAX) ? STAGE_MAX : stage_last;
    assign step        = 11'd1024 >> (2 * stage);
    assign raised      = {1'b0, accumulator} + {8'd0, step};

    assign accumulator_next = decision_early
                            ? (raised[18] ? CODE_MAX : raised[17:0])
                            : ((accumulator < {7'd0, step}) ? '0 : accumulator - {7'd0, step});

    // ---------------------------------------------------------------------------
    // Reversal count
    // ---------------------------------------------------------------------------
    // The step drops by four after every second reversal and stops at the last stage.
    assign reversal   = decision_valid && have_previous && (decision_early != early_previous);
    assign reduce     = reversal && reversal_pending && (stage < stage_end);
    assign stage_next = reduce ? stage + 3'd1 : stage;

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
        end else if (load) begin
            accumulator      <= {load_code, {FRACTION_BITS{1'b0}}};
            stage            <= stage_begin;
            tracking         <= 1'b0;
            have_previous    <= 1'b0;
            reversal_pending <= 1'b0;
        end else if (!enable) begin
            tracking         <= 1'b0;
            have_previous    <= 1'b0;
            reversal_pending <= 1'b0;
        end else begin
            stage    <= stage_next;
            tracking <= (stage_next >= stage_end);
            if (decision_valid) begin
                accumulator    <= accumulator_next;
                early_previous <= decision_early;
                have_previous  <= 1'b1;
            end
            if (reversal)
                reversal_pending <= !reversal_pending;
        end
    end

    assign code_integer  = accumulator[WIDTH-1:FRACTION_BITS];
    assign code_fraction = accumulator[FRACTION_BITS-1:0];

endmodule
