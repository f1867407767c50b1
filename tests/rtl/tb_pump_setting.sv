// ==============================================================================
// tb_pump_setting.sv    Pump setting over every gain count, N and band
// ==============================================================================

`timescale 1ns / 1ps

module tb_pump_setting;

    logic [8:0] gain;
    logic [4:0] n;
    logic [2:0] band;
    logic [2:0] isel;
    int         unknown = 0;

    pump_setting design_choice (
        .gain (gain),
        .n    (n),
        .band (band),
        .isel (isel)
    );

    // one line a gain count and N, the eight bands' settings in order
    initial begin
        for (int n_value = 11; n_value <= 21; n_value++) begin
            for (int gain_value = 0; gain_value < 512; gain_value++) begin
                string row;
                row = "";
                for (int band_index = 0; band_index < 8; band_index++) begin
                    gain = 9'(gain_value);
                    n    = 5'(n_value);
                    band = 3'(band_index);
                    #1;
                    if ($isunknown(isel))
                        unknown++;
                    row = {row, $sformatf(" %0d", isel)};
                end
                $display("choice gain %0d n %0d isel%s", gain_value, n_value, row);
            end
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
