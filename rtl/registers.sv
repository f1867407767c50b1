// ==============================================================================
// registers.sv    Control and status register block
// ==============================================================================

module registers (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       write_enable,
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,

    output logic       enable,
    output logic       recalibrate,
    output logic       hold_integral,
    output logic       band_override,
    output logic       ungated,
    output logic [4:0] n,
    output logic       n_written,
    output logic [2:0] stage_first,
    output logic [2:0] stage_last,
    output logic [2:0] band_value,
    output logic [5:0] coarse_value,

    input  logic       locked,
    input  logic       busy,
    input  logic       lost_event,
    input  logic       cal_fail_event,
    input  logic [7:0] fine_now,
    input  logic [5:0] coarse_now,
    input  logic [2:0] band_now
);

    // ---------------------------------------------------------------------------
    // Map and reset values
    // ---------------------------------------------------------------------------
    localparam logic [2:0] ADDRESS_CTRL    = 3'd0;
    localparam logic [2:0] ADDRESS_NDIV    = 3'd1;
    localparam logic [2:0] ADDRESS_STEP    = 3'd2;
    localparam logic [2:0] ADDRESS_BAND    = 3'd3;
    localparam logic [2:0] ADDRESS_COARSE  = 3'd4;
    localparam logic [2:0] ADDRESS_STATUS  = 3'd5;
    localparam logic [2:0] ADDRESS_CODE    = 3'd6;

    localparam logic [4:0] N_RESET      = 5'd20;
    localparam logic [4:0] N_MIN        = 5'd12;
    localparam logic [4:0] N_MAX        = 5'd20;
    localparam logic [2:0] FIRST_RESET  = 3'd1;
    localparam logic [2:0] LAST_RESET   = 3'd6;
    localparam logic [2:0] BAND_RESET   = 3'd4;
    localparam logic [5:0] COARSE_RESET = 6'd32;

    logic       lost;
    logic       cal_fail;
    logic       n_error;
    logic       write_ctrl;
    logic       write_ndiv;
    logic       write_status;
    logic       n_legal;

    assign write_ctrl   = write_enable && (address == ADDRESS_CTRL);
    assign write_ndiv   = write_enable && (address == ADDRESS_NDIV);
    assign write_status = write_enable && (address == ADDRESS_STATUS);
    assign n_legal      = (write_data[7:5] == 3'd0)
                       && (write_data[4:0] >= N_MIN) && (write_data[4:0] <= N_MAX);

    // ---------------------------------------------------------------------------
    // Writable registers
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable        <= 1'b1;
            recalibrate   <= 1'b0;
            hold_integral <= 1'b0;
            band_override <= 1'b0;
            ungated       <= 1'b0;
            n             <= N_RESET;
            n_written     <= 1'b0;
            stage_first   <= FIRST_RESET;
            stage_last    <= LAST_RESET;
            band_value    <= BAND_RESET;
            coarse_value  <= COARSE_RESET;
        end else begin
            recalibrate <= write_ctrl && write_data[1];
            n_written   <= write_ndiv && n_legal;

            if (write_ctrl) begin
                enable        <= write_data[0];
                hold_integral <= write_data[2];
                band_override <= write_data[3];
                ungated       <= write_data[4];
            end

            if (write_ndiv && n_legal)
                n <= write_data[4:0];

            if (write_enable && address == ADDRESS_STEP) begin
                stage_first <= write_data[2:0];
                stage_last  <= write_data[5:3];
            end

            if (write_enable && address == ADDRESS_BAND)
                band_value <= write_data[2:0];

            if (write_enable && address == ADDRESS_COARSE)
                coarse_value <= write_data[5:0];
        end
    end

    // ---------------------------------------------------------------------------
    // Sticky status
    // ---------------------------------------------------------------------------
    // An event in the same cycle as a clearing write wins, so none is lost.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lost     <= 1'b0;
            cal_fail <= 1'b0;
            n_error  <= 1'b0;
        end else begin
            lost     <= lost_event     || (lost     && !(write_status && write_data[1]));
            cal_fail <= cal_fail_event || (cal_fail && !(write_status && write_data[2]));
            n_error  <= (write_ndiv && !n_legal)
                     || (n_error && !(write_status && write_data[4]));
        end
    end

    // ---------------------------------------------------------------------------
    // Read mux
    // ---------------------------------------------------------------------------
    always_comb begin
        case (address)
            ADDRESS_CTRL:    read_data = {3'd0, ungated, band_override, hold_integral, 1'b0, enable};
            ADDRESS_NDIV:    read_data = {3'd0, n};
            ADDRESS_STEP:    read_data = {2'd0, stage_last, stage_first};
            ADDRESS_BAND:    read_data = {5'd0, band_value};
            ADDRESS_COARSE:  read_data = {2'd0, coarse_now};
            ADDRESS_STATUS:  read_data = {3'd0, n_error, busy, cal_fail, lost, locked};
            ADDRESS_CODE:    read_data = fine_now;
            default:         read_data = {5'd0, band_now};   // BANDNOW
        endcase
    end

endmodule
