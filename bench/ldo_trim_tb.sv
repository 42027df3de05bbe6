// Self-checking testbench of the trim logic against a cycle model of the search.

`timescale 1ns / 1ps

module ldo_trim_tb;

    localparam real PERIOD = 100.0;            // 10 MHz
    localparam integer SETTLE_CLOCKS = 32;
    localparam integer BIT_CLOCKS = 20;
    localparam integer STROBE_CLOCK = BIT_CLOCKS - 4;  // strobe high in the 17th clock of a bit
    localparam integer LOST_CLOCKS = 16;       // vdd_ok low this long in a row stops the search
    localparam integer SEARCH_CLOCKS = 5 * BIT_CLOCKS;
    localparam integer RUN_CLOCKS = 2 + SETTLE_CLOCKS + SEARCH_CLOCKS + 6;
    localparam real RECOVER = 1000.0;          // VOUT back in 1 us after vdd_ok returns
    localparam real DETECT_DELAY = 150.0;      // vdd_ok follows the supply this late
    localparam integer CHATTER_CLOCKS = 1000;
    localparam integer CHATTER_PERIOD = 20;    // one low clock in every 20

    localparam integer M_SETTLE = 0;
    localparam integer M_SEARCH = 1;
    localparam integer M_DONE = 2;

    logic       clk = 1'b0;
    logic       por_n;
    logic       rail_ok = 1'b0;
    logic       supply_ok = 1'b0;              // supply above the detector's trip
    logic       vdd_ok = 1'b0;
    logic       cmp = 1'bx;
    logic [4:0] trim;
    logic       ready;
    logic       cmp_en;
    logic       cmp_strobe;

    integer target = 16;                       // comparator trips above this code, -1 to 32
    logic   chatter = 1'b0;                    // answers near the trip taken from the pattern
    logic [15:0] pattern = 16'h0000;
    integer failures = 0;
    integer checks = 0;
    integer strobes = 0;                       // since the last power-on reset
    realtime vdd_rise = -1.0e9;                // last rising edge of vdd_ok
    logic [15:0] lfsr = 16'hACE1;              // vdd_ok chatter, fixed

    // reference state
    logic   ref_meta = 1'b0;
    logic   ref_sync = 1'b0;
    logic   ref_vdd_meta = 1'b0;
    logic   ref_vdd_sync = 1'b0;
    integer ref_phase = M_SETTLE;
    integer ref_settle = 0;                    // clocks of the wait seen with both inputs up
    integer ref_bit = 4;                       // bit under test
    integer ref_k = 0;                         // clocks of the bit under test
    integer ref_low = 0;                       // clocks of vdd_ok low in a row, synchronised
    logic   ref_dipped = 1'b0;
    logic   ref_cmp = 1'b0;                    // what the comparator latches at the strobe
    logic   ref_ready = 1'b0;
    logic [4:0] ref_code = 5'd16;
    integer ref_strobes = 0;
    integer ref_repeats = 0;
    integer ref_restarts = 0;
    logic   checking = 1'b0;
    logic   holding = 1'b0;                    // the search must hold, in a periodic chatter
    logic [4:0] held_trim;
    logic   held_en;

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

    // SUPPLY DETECTOR MODEL
    // vdd_ok is the supply level delayed by DETECT_DELAY both ways, so a dip keeps
    // its length and VOUT sags that long before vdd_ok falls.
    always @(supply_ok) vdd_ok <= #(DETECT_DELAY) supply_ok;

    // COMPARATOR MODEL
    // The output is unknown from the strobe until the latch resolves and while
    // the comparator is disabled, so a decision taken at any other edge fails.
    // A supply dip pulls VOUT down: from the supply's fall, DETECT_DELAY ahead of
    // vdd_ok, until RECOVER after vdd_ok returns, the comparator reads the output
    // as below target, so the bit under test would be kept wrongly. A clean search
    // ends at the target code.
    // With chatter set, the two codes either side of the trip are answered from
    // the pattern, by strobe number, and the output toggles before it settles.
    always @(posedge vdd_ok) vdd_rise = $realtime;

    function automatic logic sagging();
        return supply_ok !== 1'b1 || vdd_ok !== 1'b1 || $realtime - vdd_rise < RECOVER;
    endfunction

    function automatic logic near_trip(input integer code);
        return chatter && (code == target || code == target + 1);
    endfunction

    function automatic logic answer(input integer code, input integer strobe);
        if (sagging())
            return 1'b0;
        if (near_trip(code))
            return pattern[strobe % 16];
        return code > target;
    endfunction

    always @(posedge cmp_strobe) begin
        logic level;
        integer toggle;
        strobes = strobes + 1;
        level = answer(trim, strobes);
        cmp = 1'bx;
        if (near_trip(trim)) begin
            for (toggle = 0; toggle <= strobes % 4; toggle = toggle + 1) begin
                #10 cmp = !level;
                #5 cmp = level;
            end
        end else begin
            #5 cmp = level;
        end
    end

    always @(negedge cmp_en) begin
        #1 cmp = 1'bx;
    end

    // EXPECTED OUTPUTS
    task automatic check_outputs(input string where);
        logic [4:0] want_trim;
        logic       want_en;
        logic       want_strobe;
        logic       want_ready;
        begin
            want_trim = ref_code;
            want_en = ref_phase == M_SEARCH;
            want_strobe = ref_phase == M_SEARCH && ref_k == STROBE_CLOCK;
            want_ready = ref_phase == M_DONE && ref_ready;
            checks = checks + 1;
            if (trim !== want_trim || cmp_en !== want_en
                    || cmp_strobe !== want_strobe || ready !== want_ready) begin
                failures = failures + 1;
                if (failures <= 20)
                    $display("MISMATCH %s target=%0d phase=%0d bit=%0d clock=%0d t=%0t: trim=%b/%b cmp_en=%b/%b cmp_strobe=%b/%b ready=%b/%b",
                             where, target, ref_phase, ref_bit, ref_k, $time, trim, want_trim,
                             cmp_en, want_en, cmp_strobe, want_strobe,
                             ready, want_ready);
            end
        end
    endtask

    task automatic reset_model;
        begin
            ref_meta = 1'b0;
            ref_sync = 1'b0;
            ref_vdd_meta = 1'b0;
            ref_vdd_sync = 1'b0;
            ref_phase = M_SETTLE;
            ref_settle = 0;
            ref_bit = 4;
            ref_k = 0;
            ref_low = 0;
            ref_dipped = 1'b0;
            ref_ready = 1'b0;
            ref_code = 5'd16;
        end
    endtask

    // CYCLE MODEL
    // The model advances on the clock from the synchronised rail_ok and vdd_ok
    // and is compared with the outputs 1 ns after every rising edge. The wait
    // counts only clocks with both up. A bit whose 20 clocks saw vdd_ok low is
    // tried again. rail_ok low, or vdd_ok low for 16 clocks in a row, starts the
    // wait again from code 16. Nothing changes once the search has ended.
    always @(posedge clk) begin
        logic seen_rail;
        logic seen_vdd;
        logic lost;
        seen_rail = ref_sync;
        seen_vdd = ref_vdd_sync;
        ref_sync = ref_meta;
        ref_meta = rail_ok;
        ref_vdd_sync = ref_vdd_meta;
        ref_vdd_meta = vdd_ok;
        if (!por_n) begin
            reset_model();
        end else begin
            lost = !seen_vdd && ref_low >= LOST_CLOCKS - 1;
            ref_low = seen_vdd ? 0 : ref_low + 1;
            if (ref_phase != M_DONE && (!seen_rail || lost)) begin
                if (ref_phase == M_SEARCH)
                    ref_restarts = ref_restarts + 1;
                ref_phase = M_SETTLE;
                ref_settle = 0;
                ref_bit = 4;
                ref_k = 0;
                ref_dipped = 1'b0;
                ref_code = 5'd16;
            end else if (ref_phase == M_SETTLE) begin
                if (!(seen_rail && seen_vdd)) begin
                    ref_settle = 0;
                end else if (ref_settle == SETTLE_CLOCKS - 1) begin
                    ref_phase = M_SEARCH;
                    ref_k = 0;
                end else begin
                    ref_settle = ref_settle + 1;
                end
            end else if (ref_phase == M_SEARCH) begin
                if (ref_k == BIT_CLOCKS - 1) begin
                    if (ref_dipped || !seen_vdd) begin
                        ref_repeats = ref_repeats + 1;
                    end else begin
                        if (ref_cmp)
                            ref_code[ref_bit] = 1'b0;
                        if (ref_bit == 0) begin
                            ref_phase = M_DONE;
                            ref_ready = ref_code != 5'd0 && ref_code != 5'd31;
                        end else begin
                            ref_bit = ref_bit - 1;
                            ref_code[ref_bit] = 1'b1;
                        end
                    end
                    ref_k = 0;
                    ref_dipped = 1'b0;
                end else begin
                    ref_k = ref_k + 1;
                    if (!seen_vdd)
                        ref_dipped = 1'b1;
                    if (ref_k == STROBE_CLOCK) begin
                        ref_strobes = ref_strobes + 1;
                        ref_cmp = answer(ref_code, ref_strobes);
                    end
                end
            end
        end
        #1;
        if (checking)
            check_outputs("edge");
    end

    // HOLD CHECK
    // A periodic chatter must leave READY low, the code and cmp_en where they were
    // and no output unknown.
    always @(posedge clk) begin
        #1;
        if (holding) begin
            checks = checks + 1;
            if (ready !== 1'b0 || (^{trim, cmp_en, cmp_strobe}) === 1'bx
                    || trim !== held_trim || cmp_en !== held_en) begin
                failures = failures + 1;
                if (failures <= 20)
                    $display("HOLD FAIL t=%0t: trim=%b/%b cmp_en=%b/%b cmp_strobe=%b ready=%b",
                             $time, trim, held_trim, cmp_en, held_en, cmp_strobe, ready);
            end
        end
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
            #30 supply_ok = level;
        end
    endtask

    // The supply low on exactly `clocks` rising edges, from the next falling edge.
    // vdd_ok follows 150 ns later, 30 ns after a rising edge, and is low on as many.
    task automatic supply_dip(input integer clocks);
        begin
            @(negedge clk);
            #30 supply_ok = 1'b0;
            repeat (clocks) @(negedge clk);
            #30 supply_ok = 1'b1;
        end
    endtask

    // Returns 2 ns after the rising edge that leaves the model at clock `k` of
    // bit `b` (the strobe rises at the edge that leaves it at clock 18).
    task automatic wait_bit_clock(input integer b, input integer k);
        begin
            @(posedge clk);
            #2;
            while (!(ref_phase == M_SEARCH && ref_bit == b && ref_k == k)) begin
                @(posedge clk);
                #2;
            end
        end
    endtask

    // the same for clock `k` of the settling wait, counted from 0
    task automatic wait_settle_clock(input integer k);
        begin
            @(posedge clk);
            #2;
            while (!(ref_phase == M_SETTLE && ref_settle == k)) begin
                @(posedge clk);
                #2;
            end
        end
    endtask

    task automatic wait_search_end;
        integer guard;
        begin
            guard = 0;
            while (ref_phase != M_DONE && guard < 20 * RUN_CLOCKS) begin
                @(posedge clk);
                guard = guard + 1;
            end
            wait_clocks(4);
        end
    endtask

    // The target changes only under reset, since the outputs are checked against it.
    // The supply is in range after each reset unless a case lowers it.
    task automatic power_on_reset(input integer code);
        begin
            @(negedge clk);
            #20 por_n = 1'b0;
            #1 target = code;
            chatter = 1'b0;
            reset_model();
            strobes = 0;
            ref_strobes = 0;
            ref_repeats = 0;
            ref_restarts = 0;
            check_outputs("por");
            rail_ok = 1'b0;
            supply_ok = 1'b1;
            wait_clocks(3);
            @(negedge clk);
            #10 por_n = 1'b1;
            wait_clocks(3);
        end
    endtask

    // The result must be the model's. A clean comparator also fixes the code,
    // the target clamped to 0 to 31, and a chattering one leaves it within a code.
    task automatic check_result(input string name);
        integer want;
        integer got;
        logic   ok;
        string  word;
        begin
            want = target < 0 ? 0 : target > 31 ? 31 : target;
            got = trim;
            ok = ref_phase == M_DONE && trim === ref_code && ready === ref_ready
                 && cmp_en === 1'b0;
            if (ok && chatter)
                ok = got - want <= 1 && want - got <= 1;
            else if (ok)
                ok = got == want && ready === (want != 0 && want != 31);
            checks = checks + 1;
            word = "ok";
            if (!ok) begin
                failures = failures + 1;
                word = "FAIL";
            end
            $display("RESULT %s %s target=%0d trim=%0d ready=%b model=%0d/%b repeats=%0d restarts=%0d",
                     word, name, target, trim, ready, ref_code, ref_ready,
                     ref_repeats, ref_restarts);
        end
    endtask

    task automatic check_restarted(input string name, input logic want);
        begin
            checks = checks + 1;
            if (want && (trim !== 5'd16 || cmp_en !== 1'b0)) begin
                failures = failures + 1;
                $display("RESTART FAIL %s trim=%0d cmp_en=%b", name, trim, cmp_en);
            end else if (!want && ref_phase != M_DONE && cmp_en !== 1'b1) begin
                failures = failures + 1;
                $display("NO RESTART FAIL %s trim=%0d cmp_en=%b", name, trim, cmp_en);
            end
        end
    endtask

    // CASES
    task automatic run_search(input integer code);
        begin
            power_on_reset(code);
            set_rail(1'b1);
            wait_clocks(RUN_CLOCKS);
            checks = checks + 1;
            if (strobes != 5) begin
                failures = failures + 1;
                $display("STROBE COUNT FAIL target=%0d strobes=%0d", code, strobes);
            end
            check_result("search");
        end
    endtask

    task automatic chatter_search(input integer code, input logic [15:0] answers);
        begin
            power_on_reset(code);
            chatter = 1'b1;
            pattern = answers;
            set_rail(1'b1);
            wait_search_end();
            check_result($sformatf("chatter %h", answers));
        end
    endtask

    // rail_ok low on one rising edge in the settling of bit `b`
    task automatic rail_pulse_in_bit(input integer code, input integer b);
        string name;
        begin
            name = $sformatf("rail pulse bit %0d", b);
            power_on_reset(code);
            set_rail(1'b1);
            wait_bit_clock(b, BIT_CLOCKS / 2 - 1);
            set_rail(1'b0);
            set_rail(1'b1);
            wait_clocks(2);
            #2 check_restarted(name, 1'b1);
            wait_search_end();
            check_result(name);
        end
    endtask

    // One supply dip on the first try of bit `b`, falling 20 ns before the edge
    // that leaves the bit at clock `k` + 1. At STROBE_CLOCK - 1 VOUT sags just
    // before the strobe while vdd_ok falls only two clocks after it, at
    // STROBE_CLOCK just after the comparator has latched, and at 9 in mid-settling.
    task automatic dip_in_bit(input string where, input integer code, input integer b,
                              input integer k, input integer clocks);
        string name;
        begin
            name = $sformatf("dip %0d %s bit %0d", clocks, where, b);
            power_on_reset(code);
            set_rail(1'b1);
            wait_bit_clock(b, k);
            supply_dip(clocks);
            wait_clocks(4);
            #2 check_restarted(name, clocks >= LOST_CLOCKS);
            wait_search_end();
            check_result(name);
        end
    endtask

    // One supply dip in the settling wait. The detector and the synchroniser delay
    // it by four clocks, so a dip after wait clock 27 reaches the count in its last clock.
    task automatic dip_in_wait(input string where, input integer code, input integer k,
                               input integer clocks);
        string name;
        begin
            name = $sformatf("dip %0d %s", clocks, where);
            power_on_reset(code);
            set_rail(1'b1);
            wait_settle_clock(k);
            supply_dip(clocks);
            wait_search_end();
            check_result(name);
        end
    endtask

    // vdd_ok chattering near its trip: lows of 1 to 3 clocks between highs of
    // 1 to 24 clocks, from a fixed pattern, for about `clocks` clocks
    task automatic supply_chatter(input integer clocks);
        integer spent;
        integer run;
        begin
            spent = 0;
            while (spent < clocks) begin
                lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                run = 1 + lfsr[1:0] % 3;
                supply_dip(run);
                lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                run = 1 + lfsr[4:0] % 24;
                repeat (run) @(negedge clk);
                spent = spent + 3 + run;
            end
        end
    endtask

    // vdd_ok low on one clock in every 20 for 1000 clocks, from clock `k` of bit `b`,
    // or of the settling wait when `b` is -1. Every bit's 20 clocks then see one low
    // clock and no run of 16 restarts the search, so the search holds.
    // Defined outcome: while the chatter lasts, READY stays low, no output is
    // unknown, and the code and cmp_en do not move. Once it stops, the search ends on
    // the code of a clean search with READY high within RUN_CLOCKS of the last low
    // clock, the time of a whole search from power-up.
    task automatic periodic_chatter(input string where, input integer code, input integer b,
                                    input integer k);
        string name;
        integer dip;
        integer clocks;
        begin
            name = $sformatf("periodic supply chatter %s", where);
            power_on_reset(code);
            set_rail(1'b1);
            if (b < 0)
                wait_settle_clock(k);
            else
                wait_bit_clock(b, k);
            held_trim = trim;
            held_en = cmp_en;
            holding = 1'b1;
            for (dip = 0; dip < CHATTER_CLOCKS / CHATTER_PERIOD; dip = dip + 1) begin
                if (dip > 0)
                    repeat (CHATTER_PERIOD - 2) @(negedge clk);
                supply_dip(1);
            end
            holding = 1'b0;

            clocks = 0;
            while (ready !== 1'b1 && clocks < 2 * RUN_CLOCKS) begin
                @(posedge clk);
                #1 clocks = clocks + 1;
            end
            checks = checks + 1;
            if (clocks > RUN_CLOCKS) begin
                failures = failures + 1;
                $display("CHATTER END FAIL %s: READY not high %0d clocks after the chatter",
                         name, clocks);
            end
            wait_clocks(4);
            check_result($sformatf("%s, READY %0d clocks after it", name, clocks));
        end
    endtask

    // SEQUENCE
    initial begin
        integer code;
        integer strobes_held;
        integer b;
        integer n;
        integer t;
        integer length;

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

        // every target code, and a trip below code 0 and above code 31
        for (code = -1; code <= 32; code = code + 1)
            run_search(code);

        // RAIL_OK
        // drop in the middle of bit 3
        power_on_reset(21);
        set_rail(1'b1);
        wait_clocks(2 + SETTLE_CLOCKS + 25);
        set_rail(1'b0);
        wait_clocks(4);
        #2 check_restarted("drop in search", 1'b1);
        set_rail(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("drop in search");

        // drop during the settling count
        power_on_reset(9);
        set_rail(1'b1);
        wait_clocks(20);
        set_rail(1'b0);
        wait_clocks(1);
        set_rail(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("drop in settling");

        // drop just before the last decision
        power_on_reset(26);
        set_rail(1'b1);
        wait_clocks(2 + SETTLE_CLOCKS + SEARCH_CLOCKS - 3);
        set_rail(1'b0);
        wait_clocks(6);
        set_rail(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("drop at last bit");

        // drop after the end is ignored
        power_on_reset(12);
        set_rail(1'b1);
        wait_clocks(RUN_CLOCKS);
        set_rail(1'b0);
        wait_clocks(10);
        check_result("drop after end");

        // one low clock in every bit
        for (b = 4; b >= 0; b = b - 1)
            rail_pulse_in_bit(b == 2 ? 10 : 21, b);

        // SUPPLY AND RESET
        // supply below range with rail_ok up: no count and no search
        power_on_reset(19);
        strobes_held = strobes;
        set_supply(1'b0);
        set_rail(1'b1);
        wait_clocks(3 * RUN_CLOCKS);
        checks = checks + 1;
        if (trim !== 5'd16 || cmp_en !== 1'b0 || ready !== 1'b0 || strobes != strobes_held) begin
            failures = failures + 1;
            $display("SUPPLY HOLD FAIL trim=%0d cmp_en=%b ready=%b", trim, cmp_en, ready);
        end
        set_supply(1'b1);
        wait_clocks(RUN_CLOCKS);
        check_result("supply late");

        // supply lost in the middle of bit 2: low for 20 clocks, past the 16 that stop the search
        power_on_reset(6);
        set_rail(1'b1);
        wait_clocks(2 + SETTLE_CLOCKS + 45);
        set_supply(1'b0);
        wait_clocks(22);
        #2 check_restarted("supply drop in search", 1'b1);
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

        // SUPPLY DIPS
        // Target 15 clears the MSB alone and target 16 clears every other bit, so
        // between them each bit is tried once with each comparator answer. A dip
        // of 16 clocks restarts the search, except after the last strobe.
        for (b = 4; b >= 0; b = b - 1) begin
            for (n = 0; n < 4; n = n + 1) begin
                length = n == 0 ? 1 : n == 1 ? 8 : n == 2 ? 15 : 16;
                for (t = 15; t <= 16; t = t + 1) begin
                    dip_in_bit("at strobe", t, b, STROBE_CLOCK - 1, length);
                    dip_in_bit("mid", t, b, BIT_CLOCKS / 2 - 1, length);
                    if (length < LOST_CLOCKS)
                        dip_in_bit("after strobe", t, b, STROBE_CLOCK, length);
                end
            end
        end

        // in the settling wait, from its middle and reaching its last clock
        for (n = 0; n < 4; n = n + 1) begin
            length = n == 0 ? 1 : n == 1 ? 8 : n == 2 ? 15 : 16;
            dip_in_wait("mid wait", 22, SETTLE_CLOCKS / 2 - 3, length);
            dip_in_wait("end of wait", 11, SETTLE_CLOCKS - 5, length);
        end

        // vdd_ok chattering near its trip during the wait, then during the search
        power_on_reset(13);
        set_rail(1'b1);
        wait_clocks(4);
        supply_chatter(150);
        wait_search_end();
        check_result("supply chatter in settling");

        power_on_reset(18);
        set_rail(1'b1);
        wait_bit_clock(3, 5);
        supply_chatter(200);
        wait_search_end();
        check_result("supply chatter in search");

        // vdd_ok low one clock in every 20, from the wait, bit 3 and bit 0
        periodic_chatter("in settling", 13, -1, 4);
        periodic_chatter("at bit 3", 18, 3, 5);
        periodic_chatter("at bit 0", 22, 0, 5);

        // rail_ok falls during a dip in the search: the search starts again at once
        power_on_reset(27);
        set_rail(1'b1);
        wait_bit_clock(2, 4);
        set_supply(1'b0);
        wait_clocks(4);
        set_rail(1'b0);
        wait_clocks(3);
        #2 check_restarted("rail drop in dip", 1'b1);
        set_supply(1'b1);
        set_rail(1'b1);
        wait_search_end();
        check_result("rail drop in dip");

        // COMPARATOR CHATTER
        // every trip, with three fixed answer patterns near it
        for (code = -1; code <= 32; code = code + 1) begin
            chatter_search(code, 16'hACE1);
            chatter_search(code, 16'h5A3C);
            chatter_search(code, 16'h0F96);
        end

        $display("checks %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100ms;
        $fatal(1, "hang guard: the bench did not end in 100 ms, %0d failures so far", failures);
    end

endmodule
