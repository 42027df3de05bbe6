// Reset testbench of the trim logic that counts unknown outputs after reset.

`timescale 1ns / 1ps

module ldo_trim_reset_tb;

    localparam real PERIOD = 100.0;            // 10 MHz
    localparam integer RUNS = 4;
    localparam integer RESET_CLOCKS = 5;
    localparam integer SAMPLE_CLOCKS = 2 + 32 + 5 * 20 + 16;  // synchroniser, wait, search, margin
    localparam integer TRIP = 21;              // comparator high above this code

    // INPUTS HELD IN RESET
    // Each copy of the logic holds its inputs at one level while por_n is low.
    // The clock is held too, except in the last copy, so that the falling por_n
    // alone must reset the first three.
    localparam logic [RUNS-1:0] HELD = 4'bx10x;
    localparam logic [RUNS-1:0] CLOCKED = 4'b1000;

    logic clk = 1'b0;
    logic por_n;
    logic known = 1'b0;                        // inputs known, ahead of the release
    integer unknown_outputs = 0;               // samples of one copy with an unknown output bit
    integer sample;
    integer run;

    logic [4:0] trim [RUNS];
    logic       ready [RUNS];
    logic       cmp_en [RUNS];
    logic       cmp_strobe [RUNS];

    always #(PERIOD / 2) clk = ~clk;

    for (genvar i = 0; i < RUNS; i = i + 1) begin : copy
        logic clk_in;
        logic level;
        logic cmp;

        assign clk_in = por_n === 1'b1 || CLOCKED[i] ? clk : HELD[i];
        assign level = known ? 1'b1 : HELD[i];
        assign cmp = known ? trim[i] > TRIP : HELD[i];

        ldo_trim dut (
            .clk        (clk_in),
            .por_n      (por_n),
            .rail_ok    (level),
            .vdd_ok     (level),
            .cmp        (cmp),
            .trim       (trim[i]),
            .ready      (ready[i]),
            .cmp_en     (cmp_en[i]),
            .cmp_strobe (cmp_strobe[i])
        );
    end

    // Icarus 13 gives $isunknown true on any concatenation of array elements,
    // so the unknown bits are found by the reduction XOR instead.
    task automatic count_unknown(input string where);
        for (int i = 0; i < RUNS; i = i + 1) begin
            if ((^{trim[i], ready[i], cmp_en[i], cmp_strobe[i]}) === 1'bx) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN copy %0d %s t=%0t: trim=%b ready=%b cmp_en=%b cmp_strobe=%b",
                             i, where, $time, trim[i], ready[i], cmp_en[i], cmp_strobe[i]);
            end
        end
    endtask

    // SEQUENCE
    // The inputs turn known two clocks ahead of the release, and the held clocks
    // start with it.
    initial begin
        por_n = 1'b0;
        repeat (RESET_CLOCKS) @(posedge clk);
        @(negedge clk);
        #10 known = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #10 por_n = 1'b1;

        #1 count_unknown("at release");
        for (sample = 0; sample < SAMPLE_CLOCKS; sample = sample + 1) begin
            @(posedge clk);
            #1 count_unknown($sformatf("clock %0d", sample + 1));
        end

        for (run = 0; run < RUNS; run = run + 1)
            $display("copy %0d held at %b: trim=%0d ready=%b cmp_en=%b", run, HELD[run],
                     trim[run], ready[run], cmp_en[run]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
