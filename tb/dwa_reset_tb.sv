// ==========================================================================
// dwa_reset_tb.sv  unknown DWA outputs around reset, Icarus
// ==========================================================================
`timescale 1ns / 1ps

module dwa_reset_tb;

    localparam int  HELD_CYCLES  = 4;
    localparam int  CYCLES       = 64;
    localparam real PERIOD       = 781.25;
    localparam real P1_HIGH      = 385.0;
    localparam real CODE_DELAY   = 5.0;    // after the p1 fall
    localparam real P2_DELAY     = 8.0;    // p2 rise after the p1 fall
    localparam real P2_EARLY     = 8.0;    // p2 fall before the p1 rise
    localparam real CHECK_DELAY  = 15.0;   // after the p1 fall

    logic [3:0] T;
    logic       p1;
    logic       p2;
    logic       rst_n;
    logic [3:0] SEL;

    int unknown_outputs;
    int code_index;

    // Every level and two bubbles
    logic [3:0] codes [8] = '{4'b0001, 4'b0011, 4'b0111, 4'b1111,
                              4'b0000, 4'b0101, 4'b0110, 4'b0011};

    dwa dut (
        .T     (T),
        .p2    (p2),
        .rst_n (rst_n),
        .SEL   (SEL)
    );

    task automatic count_unknown();
        for (int unit = 0; unit < 4; unit++)
            if (SEL[unit] !== 1'b0 && SEL[unit] !== 1'b1)
                unknown_outputs++;
    endtask

    // One period from the p1 rise, with a new code after the fall
    task automatic cycle();
        p1 = 1'b1;
        #(P1_HIGH);
        p1 = 1'b0;
        #(CODE_DELAY);
        T = codes[code_index % 8];
        code_index++;
        #(P2_DELAY - CODE_DELAY);
        p2 = 1'b1;
        #(CHECK_DELAY - P2_DELAY);
        count_unknown();
        #(PERIOD - P1_HIGH - CHECK_DELAY - P2_EARLY);
        p2 = 1'b0;
        #(P2_EARLY);
    endtask

    initial begin
        unknown_outputs = 0;
        code_index      = 0;
        p1              = 1'b0;
        p2              = 1'b0;
        rst_n           = 1'b0;
        T               = 4'b0000;
        #(CODE_DELAY);
        T = 4'b0111;

        // Asynchronous clear, before any p2 rise
        #(CHECK_DELAY - CODE_DELAY);
        count_unknown();
        #(PERIOD - P1_HIGH - CHECK_DELAY);

        // Reset held while the inputs move
        repeat (HELD_CYCLES)
            cycle();

        // Release between p1 edges
        rst_n = 1'b1;
        repeat (CYCLES)
            cycle();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
