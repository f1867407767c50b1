// ==============================================================================
// pre_counter.sv    Gray-coded prescaler edge counter for the searches
// ==============================================================================

module pre_counter (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       pre_count,
    output logic [5:0] edge_count
);

    logic [5:0] gray;
    logic [5:0] sampled;
    logic [5:0] synced;
    logic [5:0] binary;
    logic [5:0] previous;

    function automatic logic [5:0] gray_to_binary(input logic [5:0] value);
        logic [5:0] result;
        result[5] = value[5];
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            result[bit_index] = result[bit_index + 1] ^ value[bit_index];
        return result;
    endfunction

    function automatic logic [5:0] gray_increment(input logic [5:0] value);
        logic [5:0] count;
        count = gray_to_binary(value) + 6'd1;
        return count ^ (count >> 1);
    endfunction

    // ---------------------------------------------------------------------------
    // Prescaler domain
    // ---------------------------------------------------------------------------
    always_ff @(posedge pre_count or negedge reset_n) begin
        if (!reset_n)
            gray <= 6'd0;
        else
            gray <= gray_increment(gray);
    end

    // ---------------------------------------------------------------------------
    // Falling-edge sample and edges per reference cycle
    // ---------------------------------------------------------------------------
    // In lock a prescaler edge can fall on ref's falling edge, so a sample may
    // read one edge off. Only the open-loop searches use this count, and one
    // edge in a window is within their resolution.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            sampled <= 6'd0;
        else
            sampled <= gray;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            synced   <= 6'd0;
            previous <= 6'd0;
        end else begin
            synced   <= sampled;
            previous <= binary;
        end
    end

    // Band 0's fastest code gives about 30 edges a cycle, so 6 bits do not wrap
    assign binary     = gray_to_binary(synced);
    assign edge_count = binary - previous;

endmodule
