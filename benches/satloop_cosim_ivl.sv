// ==============================================================================
// satloop_cosim_ivl.sv    Icarus d_cosim adapter for the logic wrapper
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim under Icarus reads at most 32 bits of an input port and drops the
// rest as 0, so the 34-bit input vector arrives here in two ports. Nodes
// fill the ports in order, most significant bit first, so the deck's node
// list is the same as for one 34-bit vector.
module satloop_cosim_ivl (
    input  logic [1:0]  in_high,
    input  logic [31:0] in_low,
    output logic [29:0] out_vector
);

    satloop_cosim wrapper (
        .in_vector  ({in_high, in_low}),
        .out_vector (out_vector)
    );

endmodule
