// ==============================================================================
// tb_pump_setting.sv    Pump setting table lookup
// ==============================================================================

`timescale 1ns / 1ps

module tb_pump_setting;

    // Every row differs and no row is a shift of another, so a swapped index,
    // a reversed row order or a wrong digit width reads a wrong value.
    localparam logic [215:0] PATTERN = {
        24'o23456701, 24'o41630527, 24'o30527416, 24'o27416305, 24'o16305274,
        24'o05274163, 24'o74163052, 24'o63052741, 24'o52741630
    };

    logic [4:0] n;
    logic [2:0] band;
    logic [2:0] isel_design;
    logic [2:0] isel_pattern;
    int         errors = 0;

    pump_setting design_table (
        .n    (n),
        .band (band),
        .isel (isel_design)
    );

    pump_setting #(
        .TABLE (PATTERN)
    ) pattern_table (
        .n    (n),
        .band (band),
        .isel (isel_pattern)
    );

    function automatic int expected(input int row, input int band_index);
        return (row == 8) ? (7 * band_index + 1) % 8 : (row + 3 * band_index) % 8;
    endfunction

    initial begin
        // table as built, one line a setting
        for (int n_value = 12; n_value <= 20; n_value++) begin
            for (int band_index = 0; band_index < 8; band_index++) begin
                n    = 5'(n_value);
                band = 3'(band_index);
                #1;
                $display("setting n %0d band %0d isel %0d", n_value, band_index, isel_design);
                if (isel_pattern !== 3'(expected(n_value - 12, band_index))) begin
                    $display("error: pattern reads %0d at n %0d band %0d", isel_pattern, n_value, band_index);
                    errors++;
                end
            end
        end

        // N outside 12 to 20 takes the nearest row
        n    = 5'd11;
        band = 3'd5;
        #1;
        if (isel_pattern !== 3'(expected(0, 5)))
            errors++;
        n = 5'd21;
        #1;
        if (isel_pattern !== 3'(expected(8, 5)))
            errors++;

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
