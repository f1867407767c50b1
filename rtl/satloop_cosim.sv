// ==============================================================================
// satloop_cosim.sv    Single-vector wrapper for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// One input and one output vector keep the bit order fixed, because the
// vlnggen build for Verilator reorders separate ports.
module satloop_cosim (
    input  logic [31:0] in_vector,
    output logic [26:0] out_vector
);

    satloop_logic core (
        .ref_clk       (in_vector[0]),
        .rst_n         (in_vector[1]),
        .early         (in_vector[2]),
        .n             (in_vector[7:3]),
        .preset_band   (in_vector[10:8]),
        .preset_coarse (in_vector[16:11]),
        .preset_fine   (in_vector[24:17]),
        .preset_en     (in_vector[25]),
        .stage_start   (in_vector[28:26]),
        .stage_last    (in_vector[31:29]),
        .fine          (out_vector[7:0]),
        .coarse        (out_vector[13:8]),
        .band          (out_vector[16:14]),
        .isel          (out_vector[19:17]),
        .p             (out_vector[23:20]),
        .s             (out_vector[24]),
        .gate_en       (out_vector[25]),
        .tracking      (out_vector[26])
    );

endmodule
