// ==========================================================================
// dwa_tb.sv  self-checking DWA testbench with reference model
// ==========================================================================
`timescale 1ns / 1ps

module dwa_tb;

    localparam int  SEED          = 1283;
    localparam int  CYCLES        = 12000;
    localparam int  RESET_CYCLE   = 6000;
    localparam int  RESET_CYCLES  = 3;
    localparam int  BUBBLE_SHARE  = 3;      // percent of cycles
    localparam real PERIOD        = 781.25;
    localparam real P1_HIGH       = 385.0;
    localparam real CODE_DELAY    = 5.0;    // after the p1 fall
    localparam real P2_DELAY      = 8.0;    // p2 rise after the p1 fall
    localparam real P2_EARLY      = 8.0;    // p2 fall before the p1 rise
    localparam real CHECK_DELAY   = 15.0;   // after the p1 fall
    localparam real RESET_DELAY   = 200.0;  // after the p1 rise
    localparam real RELEASE_DELAY = 600.0;  // after the p1 rise

    logic [3:0] T;
    logic       p1;
    logic       p2;
    logic       rst_n;
    logic [3:0] SEL;

    int failures;
    int checked;
    int model_pointer;
    int used_pointer;
    int level_count [5];
    int bubble_count;

    // Codes other than the five thermometer levels
    logic [3:0] bubbles [11] = '{4'b0010, 4'b0100, 4'b0101, 4'b0110, 4'b1000, 4'b1001,
                                 4'b1010, 4'b1011, 4'b1100, 4'b1101, 4'b1110};

    dwa dut (
        .T     (T),
        .p2    (p2),
        .rst_n (rst_n),
        .SEL   (SEL)
    );

    // Reference model
    function automatic logic [3:0] expected_sel(logic [3:0] code, int pointer);
        logic [3:0] selected = 4'b0000;
        for (int unit = 0; unit < $countones(code); unit++)
            selected[(pointer + unit) % 4] = 1'b1;
        return selected;
    endfunction

    function automatic logic [3:0] next_code();
        int level;
        if ($urandom_range(99) < BUBBLE_SHARE)
            return bubbles[$urandom_range(10)];
        level = $urandom_range(4);
        return 4'((1 << level) - 1);
    endfunction

    // Check at the time the DAC would use SEL; reset clears it
    task automatic check();
        logic [3:0] expected;
        expected = rst_n ? expected_sel(T, used_pointer) : 4'b0000;
        if (SEL !== expected) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %t: T %b pointer %0d SEL %b expected %b",
                         $time, T, used_pointer, SEL, expected);
        end
        checked++;
        if (T inside {4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111})
            level_count[$countones(T)]++;
        else
            bubble_count++;
    endtask

    // Pointer reset in the middle of a p1 phase
    // It waits for a nonzero pointer, so a reset that fails to clear the
    // pointer shows in the checks after it.
    task automatic pulse_reset();
        do
            @(posedge p1);
        while (model_pointer == 0);
        #(RESET_DELAY);
        rst_n = 1'b0;
        model_pointer = 0;
        repeat (RESET_CYCLES) @(posedge p1);
        #(RELEASE_DELAY);
        rst_n = 1'b1;
    endtask

    // Clocks and model pointer
    // At each p2 rise out of reset the model keeps the pointer that the
    // selection of this cycle uses, and advances it by the code.
    initial begin
        p1 = 1'b0;
        p2 = 1'b0;
        #(PERIOD - P1_HIGH);
        forever begin
            p1 = 1'b1;
            #(P1_HIGH);
            p1 = 1'b0;
            #(P2_DELAY);
            p2 = 1'b1;
            if (rst_n) begin
                used_pointer  = model_pointer;
                model_pointer = (model_pointer + $countones(T)) % 4;
            end
            #(PERIOD - P1_HIGH - P2_DELAY - P2_EARLY);
            p2 = 1'b0;
            #(P2_EARLY);
        end
    end

    initial begin
        $timeformat(-9, 2, " ns", 0);
        void'($urandom(SEED));
        failures      = 0;
        checked       = 0;
        model_pointer = 0;
        used_pointer  = 0;
        bubble_count  = 0;
        foreach (level_count[level])
            level_count[level] = 0;
        T     = 4'b0000;
        rst_n = 1'b0;

        repeat (2) @(negedge p1);
        rst_n = 1'b1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge p1);
            #(CODE_DELAY);
            T = next_code();
            #(CHECK_DELAY - CODE_DELAY);
            check();
            if (cycle == RESET_CYCLE)
                fork
                    pulse_reset();
                join_none
        end

        // Stream coverage
        foreach (level_count[level])
            if (level_count[level] == 0) begin
                failures++;
                $display("level %0d never driven", level);
            end
        if (bubble_count == 0) begin
            failures++;
            $display("no bubble code driven");
        end
        $display("codes per level %0d %0d %0d %0d %0d, bubbles %0d",
                 level_count[0], level_count[1], level_count[2], level_count[3],
                 level_count[4], bubble_count);

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $finish;
    end

endmodule
