// ==============================================================================
// satloop_cosim.sv    Single-vector wrapper for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// One input and one output vector keep the bit order fixed, because the
// vlnggen build for Verilator reorders separate ports.
module satloop_cosim (
    input  logic [43:0] in_vector,
    output logic [33:0] out_vector
);

    // reg_rdata has no bit in the vector and is left open
    /* verilator lint_off PINCONNECTEMPTY */
    satloop_logic core (
        .ref_clk       (in_vector[0]),
        .rst_n         (in_vector[1]),
        .early         (in_vector[2]),
        .fb            (in_vector[3]),
        .pre_count     (in_vector[34]),
        .reg_we        (in_vector[4]),
        .reg_addr      (in_vector[7:5]),
        .reg_wdata     (in_vector[15:8]),
        .reg_rdata     (),
        .preset_en     (in_vector[16]),
        .preset_band   (in_vector[19:17]),
        .preset_coarse (in_vector[25:20]),
        .preset_fine   (in_vector[33:26]),
        .preset_gain   (in_vector[43:35]),
        .fine          (out_vector[7:0]),
        .coarse        (out_vector[13:8]),
        .band          (out_vector[16:14]),
        .isel          (out_vector[19:17]),
        .p             (out_vector[23:20]),
        .s             (out_vector[24]),
        .gate_en       (out_vector[25]),
        .locked        (out_vector[26]),
        .stage         (out_vector[29:27]),
        .pfd_hold      (out_vector[30]),
        .force_up      (out_vector[31]),
        .force_down    (out_vector[32]),
        .vint_fast     (out_vector[33])
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
