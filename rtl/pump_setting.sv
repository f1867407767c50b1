// ==============================================================================
// pump_setting.sv    Pump current setting by N and band
// ==============================================================================

// One row of eight octal digits for each N, band 7 first. The pump bench
// checks the pump's window and mismatch at settings 0 and 4 only, so the
// table never goes above 4. model/loop.py reads this table as written, and
// `python3 -m model.loop FIT.json ...` sizes its rows from fitted corners.
module pump_setting #(
    parameter logic [215:0] TABLE = {
        24'o44444444,   // N = 20
        24'o44444444,   // N = 19
        24'o44444444,   // N = 18
        24'o44444444,   // N = 17
        24'o44444444,   // N = 16
        24'o44444444,   // N = 15
        24'o44444444,   // N = 14
        24'o44444444,   // N = 13
        24'o44444444    // N = 12
    }
) (
    input  logic [4:0] n,
    input  logic [2:0] band,
    output logic [2:0] isel
);

    localparam logic [4:0] N_MIN = 5'd12;
    localparam logic [4:0] N_MAX = 5'd20;

    logic [3:0] row;

    assign row  = (n < N_MIN) ? 4'd0 : (n > N_MAX) ? 4'd8 : 4'(n - N_MIN);
    assign isel = TABLE[8'(24 * row + 3 * band) +: 3];

endmodule
