// ==============================================================================
// fb_counter.sv    Gray-coded feedback edge counter
// ==============================================================================

module fb_counter (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       fb,
    output logic [2:0] rise_count
);

    logic [3:0] rise_gray;
    logic [3:0] rise_sampled;
    logic [3:0] rise_synced;
    logic [3:0] rise_binary;
    logic [3:0] rise_previous;

    function automatic logic [3:0] gray_increment(input logic [3:0] gray);
        logic [3:0] binary;
        binary = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3);
        binary = binary + 4'd1;
        return binary ^ (binary >> 1);
    endfunction

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        return gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3);
    endfunction

    // ---------------------------------------------------------------------------
    // fb domain
    // ---------------------------------------------------------------------------
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n)
            rise_gray <= 4'd0;
        else
            rise_gray <= gray_increment(rise_gray);
    end

    // ---------------------------------------------------------------------------
    // Falling-edge sample
    // ---------------------------------------------------------------------------
    // The Gray code changes one bit per fb edge, so a sample taken during an
    // edge reads the old or the new count. In lock the count is sampled half a
    // period from every fb rising edge.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            rise_sampled <= 4'd0;
        else
            rise_sampled <= rise_gray;
    end

    // ---------------------------------------------------------------------------
    // Edges per reference cycle
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_synced   <= 4'd0;
            rise_previous <= 4'd0;
        end else begin
            rise_synced   <= rise_sampled;
            rise_previous <= rise_binary;
        end
    end

    assign rise_binary = gray_to_binary(rise_synced);

    // Seven edges a cycle (fb at 175 MHz) is far above any band
    assign rise_count = 3'(rise_binary - rise_previous);

endmodule
