// ==============================================================================
// pump_setting.sv    Pump setting from the measured loop gain
// ==============================================================================

module pump_setting (
    input  logic [8:0] gain,
    input  logic [4:0] n,
    input  logic [2:0] band,
    output logic [2:0] isel
);

    // the measuring setting and window are the sequencer's
    /* verilator lint_off UNUSEDPARAM */
    `include "pump_choice.svh"
    /* verilator lint_on UNUSEDPARAM */

    localparam logic [4:0] N_MIN        = 5'd12;
    localparam logic [4:0] N_MAX        = 5'd20;
    localparam int         BAND_MEASURE = 4;

    logic [4:0]         n_used;
    logic [3:0]         position;
    logic [4:0]         mantissa;
    logic [9:0]         log_gain;
    logic signed [11:0] wanted;

    // ---------------------------------------------------------------------------
    // Log of the gain count, 1/32 octave
    // ---------------------------------------------------------------------------
    // A count of 0 (no gain measured, or the wrong sign) is read as 1, which
    // asks for the largest setting.
    always_comb begin
        position = 4'd0;
        for (int bit_index = 1; bit_index < 9; bit_index++)
            if (gain[bit_index])
                position = 4'(bit_index);
    end

    assign mantissa = (gain == 9'd0) ? 5'd0 : 5'(9'(gain << (4'd8 - position)) >> 3);
    assign log_gain = {1'b0, position, 5'd0} + 10'(LOG_MANTISSA[mantissa]);

    // ---------------------------------------------------------------------------
    // Fingers wanted and the nearest setting
    // ---------------------------------------------------------------------------
    assign n_used = (n < N_MIN) ? N_MIN : (n > N_MAX) ? N_MAX : n;

    always_comb begin
        wanted = $signed({2'b00, GAIN_OFFSET[n_used]}) - $signed({2'b00, log_gain})
               - 12'(BAND_STEP) * ($signed({9'd0, band}) - 12'(BAND_MEASURE));
        isel = 3'd0;
        for (int setting = 1; setting < 8; setting++)
            if (wanted >= $signed({4'd0, SETTING_THRESHOLD[setting]}))
                isel = 3'(setting);
    end

endmodule
