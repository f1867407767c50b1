// ==============================================================================
// sigma_delta.sv    Dithered first-order modulator for the fine LSB
// ==============================================================================

module sigma_delta (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic [7:0]  code_integer,
    input  logic [11:0] code_fraction,
    output logic [7:0]  code_out
);

    localparam logic [15:0] LFSR_SEED = 16'hACE1;
    localparam logic [15:0] LFSR_TAPS = 16'hB400;
    localparam int          LFSR_STEPS = 12;

    logic [15:0]        lfsr;
    logic [15:0]        lfsr_next;
    logic [11:0]        dither;
    logic [11:0]        dither_previous;
    logic [11:0]        phase;
    logic signed [14:0] sum;
    logic signed [2:0]  carry;
    logic signed [9:0]  level;
    logic [7:0]         level_clamped;

    // ---------------------------------------------------------------------------
    // Dither source
    // ---------------------------------------------------------------------------
    // The LFSR steps twelve times a cycle so that each dither value holds
    // twelve new bits. One whole LSB of dither is needed to break the idle
    // tones of a held fraction, and a few bits only shift them.
    always_comb begin
        lfsr_next = lfsr;
        for (int step = 0; step < LFSR_STEPS; step++)
            lfsr_next = {1'b0, lfsr_next[15:1]} ^ (lfsr_next[0] ? LFSR_TAPS : 16'd0);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            lfsr <= LFSR_SEED;
        else
            lfsr <= lfsr_next;
    end

    assign dither = lfsr[11:0];

    // ---------------------------------------------------------------------------
    // Phase accumulator
    // ---------------------------------------------------------------------------
    // Each dither value is added once and subtracted on the next cycle, so the
    // dither sums to at most one value over any run and leaves the mean unbiased.
    // The sum can fall below zero or pass 8191, which gives a carry of -1 or +2.
    assign sum = $signed({3'b000, phase}) + $signed({3'b000, code_fraction})
               + $signed({3'b000, dither}) - $signed({3'b000, dither_previous});
    assign carry         = sum[14:12];
    assign level         = $signed({2'b00, code_integer}) + $signed({{7{carry[2]}}, carry});
    assign level_clamped = (level < 0) ? 8'd0 : (level > 10'sd255) ? 8'd255 : level[7:0];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase           <= 12'd0;
            dither_previous <= 12'd0;
            code_out        <= 8'd128;
        end else if (!enable) begin
            phase           <= 12'd0;
            dither_previous <= 12'd0;
            code_out        <= code_integer;
        end else begin
            phase           <= sum[11:0];
            dither_previous <= dither;
            code_out        <= level_clamped;
        end
    end

endmodule
