// ==========================================================================
// dwa.sv  data-weighted averaging of the four DAC units
// ==========================================================================
`timescale 1ns / 1ps

module dwa (
    input  logic [3:0] T,
    input  logic       p2,
    input  logic       rst_n,
    output logic [3:0] SEL
);

    logic [2:0] count;
    logic [3:0] mask;
    logic [1:0] pointer;

    // Ones in the code
    // Counted rather than decoded, so a bubble still selects as many units
    // as the code carries ones.
    assign count = {2'b00, T[0]} + {2'b00, T[1]} + {2'b00, T[2]} + {2'b00, T[3]};

    always_comb begin
        case (count)
            3'd0:    mask = 4'b0000;
            3'd1:    mask = 4'b0001;
            3'd2:    mask = 4'b0011;
            3'd3:    mask = 4'b0111;
            default: mask = 4'b1111;
        endcase
    end

    // Selection and pointer, both taken on the p2 rise
    // T has settled since the comparators decided at the p1 fall, and SEL
    // holds from here through P2DAC. The units run from the pointer upward,
    // by a shift rather than a case on the pointer, so an unknown pointer
    // gives unknown outputs in simulation instead of the default branch. A
    // full code of four ones adds zero to the pointer, modulo 4.
    always_ff @(posedge p2 or negedge rst_n) begin
        if (!rst_n) begin
            SEL     <= 4'b0000;
            pointer <= 2'd0;
        end else begin
            SEL     <= 4'(({mask, mask} << pointer) >> 4);
            pointer <= pointer + count[1:0];
        end
    end

endmodule
