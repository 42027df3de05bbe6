// Power-up trim search for the LDO output, five bits by successive approximation.

`timescale 1ns / 1ps

module ldo_trim (
    input  logic       clk,
    input  logic       por_n,
    input  logic       rail_ok,
    input  logic       vdd_ok,       // supply above 1.124 V rising, 1.108 V falling (ldo_vdet)
    input  logic       cmp,          // high when the output is above target
    output logic [4:0] trim,
    output logic       ready,
    output logic       cmp_en,
    output logic       cmp_strobe
);

    localparam logic [1:0] SETTLE = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] DONE   = 2'd2;

    localparam logic [4:0] MID_CODE     = 5'b10000;
    localparam logic [4:0] SETTLE_LAST  = 5'd31;   // 32 clocks
    localparam logic [4:0] STROBE_COUNT = 5'd15;   // strobe high in clock 17
    localparam logic [4:0] BIT_LAST     = 5'd19;   // 20 clocks a bit
    localparam logic [3:0] LOW_LAST     = 4'd15;   // the 16th clock of vdd_ok low in a row

    logic       rail_meta;
    logic       rail_sync;
    logic       vdd_meta;
    logic       vdd_sync;
    logic       powered;
    logic       supply_lost;
    logic       restart;
    logic       bit_dipped;
    logic [3:0] low_count;                          // clocks of vdd_ok low in a row, held at 15
    logic       dipped;                             // vdd_ok low on an earlier clock of this bit
    logic [1:0] state;
    logic [4:0] count;
    logic [4:0] trial;                              // one-hot bit under test
    logic [4:0] decided;

    // RAIL_OK AND VDD_OK SYNCHRONISERS
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            rail_meta <= 1'b0;
            rail_sync <= 1'b0;
            vdd_meta  <= 1'b0;
            vdd_sync  <= 1'b0;
        end else begin
            rail_meta <= rail_ok;
            rail_sync <= rail_meta;
            vdd_meta  <= vdd_ok;
            vdd_sync  <= vdd_meta;
        end
    end

    // A slow supply ramp raises rail_ok well before VDD is in range, and a
    // search run there would keep a wrong code, so the count also waits for VDD.
    assign powered = rail_sync && vdd_sync;

    // SUPPLY DIPS
    // A dip lowers VOUT, and a strobe in it would set the bit under test wrongly,
    // so a bit that saw vdd_ok low on any of its 20 clocks is tried again. Only a
    // supply lost for 16 clocks in a row, or the rail, stops the search.
    // VOUT starts to fall before the detector answers, and the synchroniser adds two
    // clocks, so the strobe is placed three clocks before the bit's end. The bit then
    // also counts the vdd_ok samples of the two clocks after its strobe.
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            low_count <= '0;
        end else if (vdd_sync) begin
            low_count <= '0;
        end else if (low_count != LOW_LAST) begin
            low_count <= low_count + 4'd1;
        end
    end

    assign supply_lost = !vdd_sync && (low_count == LOW_LAST);
    assign restart = !rail_sync || supply_lost;
    assign bit_dipped = dipped || !vdd_sync;

    // DECISION ON THE BIT UNDER TEST
    assign decided = cmp ? (trim & ~trial) : trim;

    // SEQUENCER
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            state      <= SETTLE;
            count      <= '0;
            trial      <= MID_CODE;
            trim       <= MID_CODE;
            dipped     <= 1'b0;
            cmp_en     <= 1'b0;
            cmp_strobe <= 1'b0;
            ready      <= 1'b0;
        end else if (restart && state != DONE) begin
            state      <= SETTLE;
            count      <= '0;
            trial      <= MID_CODE;
            trim       <= MID_CODE;
            dipped     <= 1'b0;
            cmp_en     <= 1'b0;
            cmp_strobe <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (!powered) begin
                        count <= '0;
                    end else if (count == SETTLE_LAST) begin
                        state  <= SEARCH;
                        count  <= '0;
                        cmp_en <= 1'b1;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                SEARCH: begin
                    if (count == BIT_LAST) begin
                        count      <= '0;
                        cmp_strobe <= 1'b0;
                        dipped     <= 1'b0;
                        // a dipped bit keeps its trial and code for another 20 clocks
                        if (!bit_dipped) begin
                            trial <= trial >> 1;
                            trim  <= decided | (trial >> 1);
                            if (trial[0]) begin
                                state  <= DONE;
                                cmp_en <= 1'b0;
                                ready  <= (decided != 5'd0) && (decided != 5'd31);
                            end
                        end
                    end else begin
                        count      <= count + 5'd1;
                        cmp_strobe <= (count == STROBE_COUNT);
                        dipped     <= bit_dipped;
                    end
                end

                default: begin
                    cmp_strobe <= 1'b0;
                end
            endcase
        end
    end

endmodule
