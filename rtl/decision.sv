// ==============================================================================
// decision.sv    Early/late decision capture and retiming
// ==============================================================================

module decision (
    input  logic clk,
    input  logic reset_n,
    input  logic early,
    output logic valid,
    output logic early_synced
);

    logic early_captured;
    logic captured_valid;

    // Falling-edge capture
    // The SR latch holds the decision from the rising edge, so the falling edge
    // samples it half a period away from any locked fb edge.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            early_captured <= 1'b0;
            captured_valid <= 1'b0;
        end else begin
            early_captured <= early;
            captured_valid <= 1'b1;
        end
    end

    // Rising-edge retime
    // A second flop gives a slow StrongARM decision another half period to settle
    // before it reaches the accumulator.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            early_synced <= 1'b0;
            valid        <= 1'b0;
        end else begin
            early_synced <= early_captured;
            valid        <= captured_valid;
        end
    end

endmodule
