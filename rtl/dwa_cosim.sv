// ==========================================================================
// dwa_cosim.sv  DWA behind one input and one output vector
// ==========================================================================
`timescale 1ns / 1ps

// d_cosim under Icarus leaves scalar ports unconnected, so every pin is a
// bit of one vector. The first node of the bracket list is the MSB.
module dwa_cosim (
    input  logic [5:0] inputs,   // rst_n, p2, T[3:0]
    output logic [3:0] outputs   // SEL[3:0]
);

    dwa core (
        .T     (inputs[3:0]),
        .p2    (inputs[4]),
        .rst_n (inputs[5]),
        .SEL   (outputs)
    );

endmodule
