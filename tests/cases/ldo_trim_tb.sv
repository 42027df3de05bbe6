// Self-checking testbench of the trim logic against a cycle model of the search.

`timescale 1ns / 1ps

module ldo_trim_tb;

    localparam real PERIOD = 100.0;            // 10 MHz
    localparam integer SETTLE_CLOCKS = 32;
    localparam integer BIT_CLOCKS = 20;
    localparam integer SEARCH_CLOCKS = 5 * BIT_CLOCKS;
    localparam integer RUN_CLOCKS = 2 + SETTLE_CLOCKS + SEARCH_CLOCKS + 6;

    logic       clk = 1'b0;
    logic       por_n;
    logic       rail_ok = 1'b0;
    logic       vdd_ok = 1'b0;
    logic       cmp = 1'bx;
    logic [4:0] trim;
    logic       ready;
    logic       cmp_en;
    logic       cmp_strobe;

    integer target = 16;
    integer failures = 0;
    integer checks = 0;
    integer strobes = 0;

    // reference state
    logic   ref_meta = 1'b0;
    logic   ref_sync = 1'b0;
    logic   ref_vdd_meta = 1'b0;
    logic   ref_vdd_sync = 1'b0;
    integer ref_clocks = 0;                    // clocks seen with both inputs synchronised
    logic   ref_done = 1'b0;
    logic   checking = 1'b0;

    ldo_trim dut (
        .clk        (clk),
        .por_n      (por_n),
        .rail_ok    (rail_ok),
        .vdd_ok     (vdd_ok),
        .cmp        (cmp),
        .trim       (trim),
        .ready      (ready),
        .cmp_en     (cmp_en),
        .cmp_strobe (cmp_strobe)
    );

    always #(PERIOD / 2) clk = ~clk;

    // COMPARATOR MODEL
    // The output is unknown from the strobe until the latch resolves and while
    // the comparator is disabled, so a decision taken at any other edge fails.
    always @(posedge cmp_strobe) begin
        strobes = strobes + 1;
        cmp = 1'bx;
        #5 cmp = (trim > target);
    end

    always @(negedge cmp_en) begin
        #1 cmp = 1'bx;
    end

    // EXPECTED OUTPUTS
    function automatic logic [4:0] expected_trim(input integer clocks);
        integer step;
        integer bit_index;
        logic [4:0] upper;
        begin
            if (clocks < SETTLE_CLOCKS) begin
                expected_trim = 5'd16;
            end else if (clocks >= SETTLE_CLOCKS + SEARCH_CLOCKS) begin
                expected_trim = target[4:0];
            end else begin
                step = clocks - SETTLE_CLOCKS;
                bit_index = 4 - step / BIT_CLOCKS;
                upper = target[4:0] & ~((5'd1 << (bit_index + 1)) - 5'd1);
                expected_trim = upper | (5'd1 << bit_index);
            end
        end
    endfunction

    function automatic logic expected_cmp_en(input integer clocks);
        expected_cmp_en = clocks >= SETTLE_CLOCKS
                       && clocks < SETTLE_CLOCKS + SEARCH_CLOCKS;
    endfunction

    function automatic logic expected_strobe(input integer clocks);
        expected_strobe = expected_cmp_en(clocks)
                       && (clocks - SETTLE_CLOCKS) % BIT_CLOCKS == BIT_CLOCKS - 1;
    endfunction

    function automatic logic expected_ready(input integer clocks);
        expected_ready = clocks >= SETTLE_CLOCKS + SEARCH_CLOCKS
                      && target != 0 && target != 31;
    endfunction

    task automatic check_outputs(input string where);
        logic [4:0] want_trim;
        logic       want_en;
        logic       want_strobe;
        logic       want_ready;
        begin
            want_trim = expected_trim(ref_clocks);
            want_en = expected_cmp_en(ref_clocks);
            want_strobe = expected_strobe(ref_clocks);
            want_ready = expected_ready(ref_clocks);
            checks = checks + 1;
            if (trim !== want_trim || cmp_en !== want_en
                    || cmp_strobe !== want_strobe || ready !== want_ready) begin
                failures = failures + 1;
                if (failures <= 20)
                    $display("MISMATCH %s target=%0d clock=%0d t=%0t: trim=%b/%b cmp_en=%b/%b cmp_strobe=%b/%b ready=%b/%b",
                             where, target, ref_clocks, $time, trim, want_trim,
                             cmp_en, want_en, cmp_strobe, want_strobe,
                             ready, want_ready);
            end
        end
    endtask

    // CYCLE MODEL
    // The model advances on the clock from the synchronised rail_ok and vdd_ok
    // and is compared with the outputs 1 ns after every rising edge.
    always @(posedge clk) begin
        logic seen;
        seen = ref_sync && ref_vdd_sync;
        ref_sync = ref_meta;
        ref_meta = rail_ok;
        ref_vdd_sync = ref_vdd_meta;
        ref_vdd_meta = vdd_ok;
        if (!por_n) begin
            ref_meta = 1'b0;
            ref_sync = 1'b0;
            ref_vdd_meta = 1'b0;
            ref_vdd_sync = 1'b0;
            ref_clocks = 0;
            ref_done = 1'b0;
        end else if (!ref_done) begin
            if (!seen)
                ref_clocks = 0;
            else
                ref_clocks = ref_clocks + 1;
            if (ref_clocks == SETTLE_CLOCKS + SEARCH_CLOCKS)
                ref_done = 1'b1;
        end
        #1;
        if (checking)
            check_outputs("edge");
    end

    // STIMULUS HELPERS
    task automatic wait_clocks(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // Changes land 30 ns after a falling edge, well clear of the rising edges.
    task automatic set_rail(input logic level);
        begin
            @(negedge clk);
            #30 rail_ok = level;
        end
    endtask

    task automatic set_supply(input logic level);
        begin
            @(negedge clk);
            #30 vdd_ok = level;
        end
    endtask

    // The target changes only under reset, since the outputs are checked against it.
    // The supply is in range after each reset unless a case lowers it.
    task automatic power_on_reset(input integer code);
        begin
            @(negedge clk);
            #20 por_n = 1'b0;
            #1 target = code;
            ref_meta = 1'b0;
            ref_sync = 1'b0;
            ref_vdd_meta = 1'b0;
            ref_vdd_sync = 1'b0;
            ref_clocks = 0;
            ref_done = 1'b0;
            check_outputs("por");
            rail_ok = 1'b0;
            vdd_ok = 1'b1;
            wait_clocks(3);
            @(negedge clk);
            #10 por_n = 1'b1;
            wait_clocks(3);
        end
    endtask

    task automatic check_result(input string name);
        logic want_ready;
        begin
            want_ready = target != 0 && target != 31;
            checks = checks + 1;
            if (trim !== target[4:0] || ready !== want_ready || cmp_en !== 1'b0) begin
                failures = failures + 1;
                $display("RESULT FAIL %s target=%0d trim=%0d ready=%b", name, target, trim, ready);
            end else begin
                $display("RESULT ok %s target=%0d trim=%0d ready=%b", name, target, trim, ready);
            end
        end
    endtask

    task automatic run_search(input integer code);
        integer strobes_before;
        begin
            power_on_reset(code);
            strobes_before = strobes;
            set_rail(1'b1);
            wait_clocks(RUN_CLOCKS);
            if (strobes - strobes_before != 5) begin
                failures = failures + 1;
                $display("STROBE COUNT FAIL target=%0d strobes=%0d", code, strobes - strobes_before);
            end
            check_result("search");
        end
    endtask

    // SEQUENCE
    initial begin
        integer code;
        integer strobes_held;

        // asynchronous reset before the first clock edge
        #0 por_n = 1'b0;
        #1 check_outputs("reset");
        checking = 1'b1;
        wait_clocks(4);
        set_rail(1'b1);
        wait_clocks(10);
        check_outputs("reset held");
        set_rail(1'b0);
        @(negedge clk);
        #10 por_n = 1'b1;
        wait_clocks(3);

        // every target code
        for (code = 0; code < 32; code = code + 1)
            run_search(code);

        // rail_ok drop in the middle of bit 3
        power_on_reset(21);
        set_rail(1'b1);
        wait_clocks(2 + SETTLE_CLOCKS + 25);
        set_rail(1'b0);
        wait_clocks(4);
        if (trim !== 5'd16 || cmp_en !== 1'b0) begin
            failures = failures + 1;
            $display("RESTART FAIL trim=%0d cmp_en=%b", trim, cmp_en);
        end
        set_rail(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("drop in search");

        // rail_ok drop during the settling count
        power_on_reset(9);
        set_rail(1'b1);
        wait_clocks(20);
        set_rail(1'b0);
        wait_clocks(1);
        set_rail(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("drop in settling");

        // rail_ok drop just before the last decision
        power_on_reset(26);
        set_rail(1'b1);
        wait_clocks(2 + SETTLE_CLOCKS + SEARCH_CLOCKS - 3);
        set_rail(1'b0);
        wait_clocks(6);
        set_rail(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("drop at last bit");

        // rail_ok drop after the end is ignored
        power_on_reset(12);
        set_rail(1'b1);
        wait_clocks(RUN_CLOCKS);
        set_rail(1'b0);
        wait_clocks(10);
        check_result("drop after end");

        // supply below range with rail_ok up: no count and no search
        power_on_reset(19);
        strobes_held = strobes;
        set_supply(1'b0);
        set_rail(1'b1);
        wait_clocks(3 * RUN_CLOCKS);
        if (trim !== 5'd16 || cmp_en !== 1'b0 || ready !== 1'b0 || strobes != strobes_held) begin
            failures = failures + 1;
            $display("SUPPLY HOLD FAIL trim=%0d cmp_en=%b ready=%b", trim, cmp_en, ready);
        end
        set_supply(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("supply late");

        // supply drop in the middle of bit 2
        power_on_reset(6);
        set_rail(1'b1);
        wait_clocks(2 + SETTLE_CLOCKS + 45);
        set_supply(1'b0);
        wait_clocks(4);
        if (trim !== 5'd16 || cmp_en !== 1'b0) begin
            failures = failures + 1;
            $display("SUPPLY RESTART FAIL trim=%0d cmp_en=%b", trim, cmp_en);
        end
        set_supply(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("supply drop in search");

        // por_n in the middle of the search
        power_on_reset(5);
        set_rail(1'b1);
        wait_clocks(2 + SETTLE_CLOCKS + 47);
        power_on_reset(5);
        set_rail(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("reset in search");

        $display("VERDICT %s checks=%0d failures=%0d", failures == 0 ? "PASS" : "FAIL",
                 checks, failures);
        $finish;
    end

    initial begin
        #10ms;
        $display("VERDICT FAIL timeout checks=%0d failures=%0d", checks, failures + 1);
        $finish;
    end

endmodule
