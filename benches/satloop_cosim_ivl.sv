// ==============================================================================
// satloop_cosim_ivl.sv    Icarus d_cosim adapter for the logic wrapper
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim under Icarus reads and writes at most 32 bits of a port and drops
// the rest, so the 44-bit input vector arrives here in two ports and the
// 34-bit output vector leaves in two. Nodes fill the ports in order, most
// significant bit first, so the deck's node lists are the same as for one
// vector each way.
module satloop_cosim_ivl (
    input  logic [11:0] in_high,
    input  logic [31:0] in_low,
    output logic [1:0]  out_high,
    output logic [31:0] out_low
);

    satloop_cosim wrapper (
        .in_vector  ({in_high, in_low}),
        .out_vector ({out_high, out_low})
    );

endmodule
